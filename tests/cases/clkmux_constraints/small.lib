/* small.lib: a Liberty file written for tests/test_clkmux_constraints.py. Each constraint
   table's entry is 0.GRC, G the group's number (1 to 8), R its row and C its column (1 to 3), so
   the middle entry of group G is 0.G22; index_1 (the clock's transition) and index_2 (the pin's)
   differ, so a swap shows. Decoys of entries 9: a hold_rising group of pin A0, and a fall_constraint
   in the setup_rising group of S related to A0 (which the bench reads as rise_constraint). */
library ("small") {
    time_unit : "1ns";
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("ixsafe__clkmux2gf_1") {
        pin ("A0") {
            direction : "input";
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("9, 9, 9", "9, 9, 9", "9, 9, 9");
                }
                related_pin : "A1";
                timing_type : "hold_rising";
            }
        }
        pin ("S") {
            direction : "input";
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.25, 1.5");
                    index_2("0.02, 0.75, 2.0");
                    values("0.111, 0.112, 0.113", "0.121, 0.122, 0.123", "0.131, 0.132, 0.133");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.25, 1.5");
                    index_2("0.02, 0.75, 2.0");
                    values("9, 9, 9", "9, 9, 9", "9, 9, 9");
                }
                related_pin : "A0";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.25, 1.5");
                    index_2("0.02, 0.75, 2.0");
                    values("0.211, 0.212, 0.213", "0.221, 0.222, 0.223", "0.231, 0.232, 0.233");
                }
                related_pin : "A1";
                timing_type : "setup_rising";
            }
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.25, 1.5");
                    index_2("0.02, 0.75, 2.0");
                    values("0.311, 0.312, 0.313", "0.321, 0.322, 0.323", "0.331, 0.332, 0.333");
                }
                related_pin : "A0";
                timing_type : "hold_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.25, 1.5");
                    index_2("0.02, 0.75, 2.0");
                    values("0.411, 0.412, 0.413", "0.421, 0.422, 0.423", "0.431, 0.432, 0.433");
                }
                related_pin : "A1";
                timing_type : "hold_rising";
            }
        }
        pin ("RESET_B") {
            direction : "input";
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.25, 1.5");
                    index_2("0.02, 0.75, 2.0");
                    values("0.511, 0.512, 0.513", "0.521, 0.522, 0.523", "0.531, 0.532, 0.533");
                }
                related_pin : "A0";
                timing_type : "recovery_rising";
            }
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.25, 1.5");
                    index_2("0.02, 0.75, 2.0");
                    values("0.611, 0.612, 0.613", "0.621, 0.622, 0.623", "0.631, 0.632, 0.633");
                }
                related_pin : "A1";
                timing_type : "recovery_rising";
            }
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.25, 1.5");
                    index_2("0.02, 0.75, 2.0");
                    values("0.711, 0.712, 0.713", "0.721, 0.722, 0.723", "0.731, 0.732, 0.733");
                }
                related_pin : "A0";
                timing_type : "removal_rising";
            }
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.25, 1.5");
                    index_2("0.02, 0.75, 2.0");
                    values("0.811, 0.812, 0.813", "0.821, 0.822, 0.823", "0.831, 0.832, 0.833");
                }
                related_pin : "A1";
                timing_type : "removal_rising";
            }
        }
    }
}
