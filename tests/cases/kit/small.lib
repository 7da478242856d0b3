/* tests/cases/kit/small.lib: a small Liberty file for the table reader of benches/kit_procs.tcl,
   written for tests/test_kit_procs.py. Its cells are no kit cells. Every entry says where
   it stands: 1RC is the row of index_1 point R, column of index_2 point C, 1 for GATE cell_rise,
   2 for GATE cell_fall, 3 for D cell_rise; toy_latch_2 (a name that toy_latch begins) holds 9s
   where toy_latch holds 1s. A comment with a brace { must not upset the reader. Areas: toy_latch
   5.0048, toy_latch_2 8.7584, toy_double none. */
library ("small") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("toy_latch_2") {
        area : 8.7584;
        leakage_power () {
            value : 0.099;
            when : "!D&!GATE&!Q";
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "GATE";
                cell_rise ("del_3_2") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("0.0010000000, 0.0090000000");
                    values("9.11, 9.12", \
                        "9.21, 9.22", \
                        "9.31, 9.32");
                }
            }
        }
    }
    cell ("toy_latch") {
        area : 5.0048000000;
        leakage_power () {
            value : 0.0071;
            when : "!D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.0084;
            when : "D&!GATE&Q";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "GATE";
                timing_type : "rising_edge";
                cell_fall ("del_3_2") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("0.0010000000, 0.0090000000");
                    values("2.11, 2.12", \
                        "2.21, 2.22", \
                        "2.31, 2.32");
                }
                cell_rise ("del_3_2") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("0.0010000000, 0.0090000000");
                    values("1.11, 1.12", \
                        "1.21, 1.22", \
                        "1.31, 1.32");
                }
            }
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                cell_rise ("del_3_2") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("0.0010000000, 0.0090000000");
                    values("3.11, 3.12", \
                        "3.21, 3.22", \
                        "3.31, 3.32");
                }
                cell_fall ("del_3_2") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("0.0010000000, 0.0090000000");
                    values("3.11, 3.12, 3.21", \
                        "3.22, 3.31");
                }
            }
        }
    }
    cell ("toy_double") {
        pin ("Q") {
            timing () {
                related_pin : "GATE";
                cell_rise ("scalar") {
                    values("1.0");
                }
            }
            timing () {
                related_pin : "GATE";
                cell_rise ("scalar") {
                    values("2.0");
                }
            }
        }
    }
}
