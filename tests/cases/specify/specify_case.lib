/* tests/cases/specify/specify_case.lib: a made-up Liberty, written as the test input of
   char/specify.tcl (tests/test_specify.py). Its cell ixsafe__tlat_1 has the groups of the kit's
   sky130_fd_sc_hd__dlxtp_1 (the structure only); every number is made up, nothing is measured.
   ixsafe__tinv_1 is a made-up inverter whose delay template puts the load first. */
library ("ixsafe_specify_case") {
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
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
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
    lu_table_template ("del_load_4_3") {
        index_1("0.0005000000, 0.0020000000, 0.0100000000, 0.0500000000");
        index_2("0.0100000000, 0.2000000000, 1.0000000000");
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
    }
    lu_table_template ("vio_3_3_1") {
        index_1("0.0100000000, 0.5000000000, 1.5000000000");
        index_2("0.0100000000, 0.5000000000, 1.5000000000");
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
    }
    power_lut_template ("power_inputs_1") {
        index_1("0.0100000000, 0.2000000000, 1.0000000000");
        variable_1 : "input_transition_time";
    }
    power_lut_template ("power_outputs_1") {
        index_1("0.0100000000, 0.2000000000, 1.0000000000");
        index_2("0.0005000000, 0.0020000000, 0.0100000000, 0.0500000000");
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("ixsafe__tlat_1") {
        leakage_power () {
            value : 0.0091000000;
            when : "D&GATE&Q";
        }
        leakage_power () {
            value : 0.0077000000;
            when : "!D&!GATE&!Q";
        }
        area : 20.000000000;
        cell_footprint : "ixsafe__tlat";
        cell_leakage_power : 0.0084000000;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("D") {
            capacitance : 0.0019000000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0018000000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.2000000000, 1.0000000000");
                    values("0.0081000000, 0.0079000000, 0.0090000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.2000000000, 1.0000000000");
                    values("0.0025000000, 0.0023000000, 0.0031000000");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020000000;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0911000000, 0.2402000000, 0.3968000000", \
                        "-0.0730000000, 0.0761000000, 0.2327000000", \
                        "-0.2405000000, -0.0914000000, 0.0652000000");
                }
                related_pin : "GATE";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1421000000, 0.2310000000, 0.3052000000", \
                        "0.0602000000, 0.1499000000, 0.2241000000", \
                        "-0.0310000000, 0.0587000000, 0.1329000000");
                }
                sim_opt : "runlvl=5 accurate=1";
                timing_type : "setup_falling";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0634000000, -0.2126000000, -0.3690000000", \
                        "0.1012000000, -0.0479000000, -0.2043000000", \
                        "0.2851000000, 0.1360000000, -0.0204000000");
                }
                related_pin : "GATE";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1207000000, -0.2098000000, -0.2840000000", \
                        "-0.0391000000, -0.1285000000, -0.2027000000", \
                        "0.0523000000, -0.0371000000, -0.1113000000");
                }
                sim_opt : "runlvl=5 accurate=1";
                timing_type : "hold_falling";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        pin ("GATE") {
            capacitance : 0.0018000000;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0017000000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.2000000000, 1.0000000000");
                    values("0.0175000000, 0.0172000000, 0.0181000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.2000000000, 1.0000000000");
                    values("0.0101000000, 0.0098000000, 0.0104000000");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0019000000;
            timing () {
                related_output_pin : "Q";
                related_pin : "GATE";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2216000000, 0.8400000000, 2.5100000000");
                }
                sim_opt : "runlvl=5 accurate=1";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.2000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0100000000, 0.0500000000");
                    values("0.0184000000, 0.0170000000, 0.0061000000, -0.0173000000", \
                        "0.0183000000, 0.0169000000, 0.0060000000, -0.0174000000", \
                        "0.0190000000, 0.0175000000, 0.0063000000, -0.0170000000");
                }
                related_pin : "GATE";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.2000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0100000000, 0.0500000000");
                    values("0.0189000000, 0.0210000000, 0.0336000000, 0.0567000000", \
                        "0.0188000000, 0.0209000000, 0.0335000000, 0.0566000000", \
                        "0.0196000000, 0.0214000000, 0.0340000000, 0.0570000000");
                }
            }
            max_capacitance : 0.0500000000;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_3_4") {
                    index_1("0.0100000000, 0.2000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0100000000, 0.0500000000");
                    values("0.2507000000, 0.2588000000, 0.2853000000, 0.4021000000", \
                        "0.2662000000, 0.2743000000, 0.3008000000, 0.4176000000", \
                        "0.3209000000, 0.3290000000, 0.3555000000, 0.4723000000");
                }
                cell_rise ("del_1_3_4") {
                    index_1("0.0100000000, 0.2000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0100000000, 0.0500000000");
                    values("0.3011000000, 0.3125000000, 0.3502000000, 0.5230000000", \
                        "0.3190000000, 0.3304000000, 0.3681000000, 0.5409000000", \
                        "0.3815000000, 0.3929000000, 0.4306000000, 0.6034000000");
                }
                fall_transition ("del_1_3_4") {
                    index_1("0.0100000000, 0.2000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0100000000, 0.0500000000");
                    values("0.0171000000, 0.0243000000, 0.0580000000, 0.2254000000", \
                        "0.0172000000, 0.0244000000, 0.0581000000, 0.2255000000", \
                        "0.0175000000, 0.0246000000, 0.0583000000, 0.2258000000");
                }
                related_pin : "D";
                rise_transition ("del_1_3_4") {
                    index_1("0.0100000000, 0.2000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0100000000, 0.0500000000");
                    values("0.0241000000, 0.0362000000, 0.0985000000, 0.4511000000", \
                        "0.0242000000, 0.0363000000, 0.0986000000, 0.4512000000", \
                        "0.0244000000, 0.0365000000, 0.0988000000, 0.4515000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_4") {
                    index_1("0.0100000000, 0.2000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0100000000, 0.0500000000");
                    values("0.2894000000, 0.2975000000, 0.3240000000, 0.4408000000", \
                        "0.2941000000, 0.3022000000, 0.3287000000, 0.4455000000", \
                        "0.3402000000, 0.3483000000, 0.3748000000, 0.4916000000");
                }
                cell_rise ("del_1_3_4") {
                    index_1("0.0100000000, 0.2000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0100000000, 0.0500000000");
                    values("0.3402000000, 0.3516000000, 0.3893000000, 0.5621000000", \
                        "0.3449000000, 0.3563000000, 0.3940000000, 0.5668000000", \
                        "0.3967000000, 0.4081000000, 0.4458000000, 0.6186000000");
                }
                fall_transition ("del_1_3_4") {
                    index_1("0.0100000000, 0.2000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0100000000, 0.0500000000");
                    values("0.0173000000, 0.0245000000, 0.0582000000, 0.2256000000", \
                        "0.0173000000, 0.0245000000, 0.0582000000, 0.2256000000", \
                        "0.0176000000, 0.0247000000, 0.0584000000, 0.2259000000");
                }
                related_pin : "GATE";
                rise_transition ("del_1_3_4") {
                    index_1("0.0100000000, 0.2000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0100000000, 0.0500000000");
                    values("0.0243000000, 0.0364000000, 0.0987000000, 0.4513000000", \
                        "0.0243000000, 0.0364000000, 0.0987000000, 0.4513000000", \
                        "0.0245000000, 0.0366000000, 0.0989000000, 0.4516000000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
    cell ("ixsafe__tinv_1") {
        area : 3.7536000000;
        cell_footprint : "ixsafe__tinv";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0024000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.0500000000;
            timing () {
                cell_fall ("del_load_4_3") {
                    index_1("0.0005000000, 0.0020000000, 0.0100000000, 0.0500000000");
                    index_2("0.0100000000, 0.2000000000, 1.0000000000");
                    values("0.0298000000, 0.0612000000, 0.1804000000", \
                        "0.0389000000, 0.0703000000, 0.1895000000", \
                        "0.0822000000, 0.1136000000, 0.2328000000", \
                        "0.2510000000, 0.2824000000, 0.4016000000");
                }
                cell_rise ("del_load_4_3") {
                    index_1("0.0005000000, 0.0020000000, 0.0100000000, 0.0500000000");
                    index_2("0.0100000000, 0.2000000000, 1.0000000000");
                    values("0.0402000000, 0.0811000000, 0.1923000000", \
                        "0.0561000000, 0.0970000000, 0.2082000000", \
                        "0.1310000000, 0.1719000000, 0.2831000000", \
                        "0.4402000000, 0.4811000000, 0.5923000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
