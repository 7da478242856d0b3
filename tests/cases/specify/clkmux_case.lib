/* tests/cases/specify/clkmux_case.lib: a made-up Liberty, written as a test input of
   char/specify.tcl (tests/test_specify.py). Its cell ixsafe__clkmux2gf_1 has the groups of the
   clock mux (two ff, three latch, a clear arc from RESET_B, setup and hold of S and recovery and
   removal of RESET_B against A0 and A1 rising); every number is made up, nothing is measured.
   RESET_B's recovery and removal against A0 come in two timing groups each (when S, when !S),
   the larger first for recovery and second for removal. */
library ("ixsafe_specify_clkmux_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    lu_table_template ("constraint_3_0_1") {
        index_1("0.0100000000, 0.5000000000, 1.5000000000");
        variable_1 : "related_pin_transition";
    }
    lu_table_template ("del_1_3_4") {
        index_1("0.0100000000, 0.2000000000, 1.0000000000");
        index_2("0.0005000000, 0.0020000000, 0.0100000000, 0.0500000000");
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    lu_table_template ("vio_3_3_1") {
        index_1("0.0100000000, 0.5000000000, 1.5000000000");
        index_2("0.0100000000, 0.5000000000, 1.5000000000");
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
    }
    cell ("ixsafe__clkmux2gf_1") {
        area : 30.0288000000;
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        ff ("IS0", "IS0N") {
            clear : "!RESET_B";
            clocked_on : "A0";
            next_state : "!ISL & !IE1 & !IS1";
        }
        ff ("IS1", "IS1N") {
            clear : "!RESET_B";
            clocked_on : "A1";
            next_state : "ISL & !IE0 & !IS0";
        }
        latch ("IE0", "IE0N") {
            clear : "!RESET_B";
            data_in : "IS0";
            enable : "!A0";
        }
        latch ("IE1", "IE1N") {
            clear : "!RESET_B";
            data_in : "IS1";
            enable : "!A1";
        }
        latch ("ISL", "ISLN") {
            data_in : "S";
            enable : "(IS0 & IE0) | (IS1 & IE1) | !RESET_B";
        }
        pin ("A0") {
            capacitance : 0.0021000000;
            clock : "true";
            direction : "input";
        }
        pin ("A1") {
            capacitance : 0.0022000000;
            clock : "true";
            direction : "input";
        }
        pin ("RESET_B") {
            capacitance : 0.0017000000;
            direction : "input";
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("constraint_3_0_1") {
                    values("0.3120000000, 0.4410000000, 0.8800000000");
                }
            }
            timing () {
                related_pin : "A0";
                when : "S";
                timing_type : "recovery_rising";
                rise_constraint ("vio_3_3_1") {
                    values("0.2130000000, 0.2330000000, 0.2530000000", \
                        "0.2630000000, 0.2830000000, 0.3030000000", \
                        "0.3130000000, 0.3330000000, 0.3530000000");
                }
            }
            timing () {
                related_pin : "A0";
                when : "!S";
                timing_type : "recovery_rising";
                rise_constraint ("vio_3_3_1") {
                    values("0.1870000000, 0.2070000000, 0.2270000000", \
                        "0.2370000000, 0.2570000000, 0.2770000000", \
                        "0.2870000000, 0.3070000000, 0.3270000000");
                }
            }
            timing () {
                related_pin : "A0";
                when : "S";
                timing_type : "removal_rising";
                rise_constraint ("vio_3_3_1") {
                    values("-0.0410000000, -0.0210000000, -0.0010000000", \
                        "0.0090000000, 0.0290000000, 0.0490000000", \
                        "0.0590000000, 0.0790000000, 0.0990000000");
                }
            }
            timing () {
                related_pin : "A0";
                when : "!S";
                timing_type : "removal_rising";
                rise_constraint ("vio_3_3_1") {
                    values("-0.0220000000, -0.0020000000, 0.0180000000", \
                        "0.0280000000, 0.0480000000, 0.0680000000", \
                        "0.0780000000, 0.0980000000, 0.1180000000");
                }
            }
            timing () {
                related_pin : "A1";
                timing_type : "recovery_rising";
                rise_constraint ("vio_3_3_1") {
                    values("0.2240000000, 0.2440000000, 0.2640000000", \
                        "0.2740000000, 0.2940000000, 0.3140000000", \
                        "0.3240000000, 0.3440000000, 0.3640000000");
                }
            }
            timing () {
                related_pin : "A1";
                timing_type : "removal_rising";
                rise_constraint ("vio_3_3_1") {
                    values("-0.0330000000, -0.0130000000, 0.0070000000", \
                        "0.0170000000, 0.0370000000, 0.0570000000", \
                        "0.0670000000, 0.0870000000, 0.1070000000");
                }
            }
        }
        pin ("S") {
            capacitance : 0.0019000000;
            direction : "input";
            timing () {
                related_pin : "A0";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    values("0.1520000000, 0.1720000000, 0.1920000000", \
                        "0.2020000000, 0.2220000000, 0.2420000000", \
                        "0.2520000000, 0.2720000000, 0.2920000000");
                }
                fall_constraint ("vio_3_3_1") {
                    values("0.1380000000, 0.1580000000, 0.1780000000", \
                        "0.1880000000, 0.2080000000, 0.2280000000", \
                        "0.2380000000, 0.2580000000, 0.2780000000");
                }
            }
            timing () {
                related_pin : "A0";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    values("-0.0610000000, -0.0410000000, -0.0210000000", \
                        "-0.0110000000, 0.0090000000, 0.0290000000", \
                        "0.0390000000, 0.0590000000, 0.0790000000");
                }
                fall_constraint ("vio_3_3_1") {
                    values("-0.0470000000, -0.0270000000, -0.0070000000", \
                        "0.0030000000, 0.0230000000, 0.0430000000", \
                        "0.0530000000, 0.0730000000, 0.0930000000");
                }
            }
            timing () {
                related_pin : "A1";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    values("0.1560000000, 0.1760000000, 0.1960000000", \
                        "0.2060000000, 0.2260000000, 0.2460000000", \
                        "0.2560000000, 0.2760000000, 0.2960000000");
                }
                fall_constraint ("vio_3_3_1") {
                    values("0.1410000000, 0.1610000000, 0.1810000000", \
                        "0.1910000000, 0.2110000000, 0.2310000000", \
                        "0.2410000000, 0.2610000000, 0.2810000000");
                }
            }
            timing () {
                related_pin : "A1";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    values("-0.0640000000, -0.0440000000, -0.0240000000", \
                        "-0.0140000000, 0.0060000000, 0.0260000000", \
                        "0.0360000000, 0.0560000000, 0.0760000000");
                }
                fall_constraint ("vio_3_3_1") {
                    values("-0.0500000000, -0.0300000000, -0.0100000000", \
                        "0.0000000000, 0.0200000000, 0.0400000000", \
                        "0.0500000000, 0.0700000000, 0.0900000000");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "(A0 & IE0) | (A1 & IE1)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_4") {
                    values("0.1010000000, 0.1150000000, 0.1290000000, 0.1430000000", \
                        "0.1240000000, 0.1380000000, 0.1520000000, 0.1660000000", \
                        "0.1470000000, 0.1610000000, 0.1750000000, 0.1890000000");
                }
                cell_fall ("del_1_3_4") {
                    values("0.0980000000, 0.1090000000, 0.1200000000, 0.1310000000", \
                        "0.1210000000, 0.1320000000, 0.1430000000, 0.1540000000", \
                        "0.1440000000, 0.1550000000, 0.1660000000, 0.1770000000");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_4") {
                    values("0.1020000000, 0.1170000000, 0.1320000000, 0.1470000000", \
                        "0.1260000000, 0.1410000000, 0.1560000000, 0.1710000000", \
                        "0.1500000000, 0.1650000000, 0.1800000000, 0.1950000000");
                }
                cell_fall ("del_1_3_4") {
                    values("0.0990000000, 0.1110000000, 0.1230000000, 0.1350000000", \
                        "0.1230000000, 0.1350000000, 0.1470000000, 0.1590000000", \
                        "0.1470000000, 0.1590000000, 0.1710000000, 0.1830000000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("del_1_3_4") {
                    values("0.2110000000, 0.2250000000, 0.2390000000, 0.2530000000", \
                        "0.2400000000, 0.2540000000, 0.2680000000, 0.2820000000", \
                        "0.2690000000, 0.2830000000, 0.2970000000, 0.3110000000");
                }
            }
        }
    }
}
