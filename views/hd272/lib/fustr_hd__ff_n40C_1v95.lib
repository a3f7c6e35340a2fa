library ("fustr_hd__ff_n40C_1v95") {
    /* Fustr cells, characterised by fustr.char from Magic RC extraction with ngspice */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1.0;
    nom_temperature : -40.0;
    nom_voltage : 1.95;
    operating_conditions ("ff_n40C_1v95") {
        process : 1.0;
        temperature : -40.0;
        voltage : 1.95;
    }
    default_operating_conditions : "ff_n40C_1v95";
    voltage_map ("VPWR", 1.95);
    voltage_map ("VGND", 0.00);
    voltage_map ("VPB", 1.95);
    voltage_map ("VNB", 0.00);
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    default_max_transition : 0.60000;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_inout_pin_cap : 0.0;
    default_leakage_power_density : 0.0;
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    lu_table_template ("delay_tpl") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.08000, 0.60000");
        index_2 ("0.004000, 0.025000");
    }
    power_lut_template ("power_tpl") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.08000, 0.60000");
        index_2 ("0.004000, 0.025000");
    }
    power_lut_template ("power_in_tpl") {
        variable_1 : input_transition_time;
        index_1 ("0.08000, 0.60000");
    }
    cell ("fustr_hd__dom_or4_1") {
        area : 16.2656;
        cell_leakage_power : 0.023903;
        leakage_power () {
            when : "!CLK";
            value : 0.026367;
        }
        leakage_power () {
            when : "CLK&!X";
            value : 0.026367;
        }
        leakage_power () {
            when : "CLK&X";
            value : 0.018975;
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
            pg_type : "primary_power";
        }
        pg_pin ("VGND") {
            voltage_name : "VGND";
            pg_type : "primary_ground";
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
            pg_type : "nwell";
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
            pg_type : "pwell";
        }
        pin ("A0") {
            direction : input;
            capacitance : 0.000721;
            rise_capacitance : 0.000683;
            fall_capacitance : 0.000758;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("0.01433");
                }
                fall_constraint ("scalar") {
                    values ("-0.02606");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.11312");
                }
            }
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.000711;
            rise_capacitance : 0.000675;
            fall_capacitance : 0.000747;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("0.01433");
                }
                fall_constraint ("scalar") {
                    values ("-0.02606");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.11312");
                }
            }
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.000780;
            rise_capacitance : 0.000743;
            fall_capacitance : 0.000816;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("0.01433");
                }
                fall_constraint ("scalar") {
                    values ("-0.02606");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.11312");
                }
            }
        }
        pin ("A3") {
            direction : input;
            capacitance : 0.000681;
            rise_capacitance : 0.000645;
            fall_capacitance : 0.000717;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("0.01433");
                }
                fall_constraint ("scalar") {
                    values ("-0.02606");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.11312");
                }
            }
        }
        pin ("CLK") {
            direction : input;
            capacitance : 0.002004;
            rise_capacitance : 0.002003;
            fall_capacitance : 0.002004;
            clock : true;
            internal_power () {
                rise_power ("power_in_tpl") {
                    index_1 ("0.08000, 0.60000");
                    values ("-0.002432, -0.002433");
                }
                fall_power ("power_in_tpl") {
                    index_1 ("0.08000, 0.60000");
                    values ("0.002510, 0.002509");
                }
            }
        }
        pin ("X") {
            direction : output;
            function : "CLK&(A0|A1|A2|A3)";
            max_capacitance : 0.025000;
            timing () {
                related_pin : "A0";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.13652, 0.32979", \
                            "0.22618, 0.42114");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.08348, 0.35111", \
                            "0.09940, 0.35290");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.014514, 0.018968", \
                            "0.020264, 0.024979");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.13922, 0.33034", \
                            "0.16519, 0.35951");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.08662, 0.35244", \
                            "0.08616, 0.35197");
                }
                cell_fall ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.15341, 0.23358", \
                            "0.32122, 0.41145");
                }
                fall_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.05996, 0.14226", \
                            "0.06873, 0.14858");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.014193, 0.018022", \
                            "0.016815, 0.021392");
                }
                fall_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.026519, 0.026824", \
                            "0.028276, 0.028498");
                }
            }
        }
    }
    cell ("fustr_hd__dom_or8_1") {
        area : 21.2704;
        cell_leakage_power : 0.034049;
        leakage_power () {
            when : "!CLK";
            value : 0.041586;
        }
        leakage_power () {
            when : "CLK&!X";
            value : 0.041587;
        }
        leakage_power () {
            when : "CLK&X";
            value : 0.018975;
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
            pg_type : "primary_power";
        }
        pg_pin ("VGND") {
            voltage_name : "VGND";
            pg_type : "primary_ground";
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
            pg_type : "nwell";
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
            pg_type : "pwell";
        }
        pin ("A0") {
            direction : input;
            capacitance : 0.000724;
            rise_capacitance : 0.000686;
            fall_capacitance : 0.000762;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("0.00558");
                }
                fall_constraint ("scalar") {
                    values ("-0.02899");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.12586");
                }
            }
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.000714;
            rise_capacitance : 0.000677;
            fall_capacitance : 0.000750;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("0.00558");
                }
                fall_constraint ("scalar") {
                    values ("-0.02899");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.12586");
                }
            }
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.000782;
            rise_capacitance : 0.000745;
            fall_capacitance : 0.000819;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("0.00558");
                }
                fall_constraint ("scalar") {
                    values ("-0.02899");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.12586");
                }
            }
        }
        pin ("A3") {
            direction : input;
            capacitance : 0.000714;
            rise_capacitance : 0.000677;
            fall_capacitance : 0.000750;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("0.00558");
                }
                fall_constraint ("scalar") {
                    values ("-0.02899");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.12586");
                }
            }
        }
        pin ("A4") {
            direction : input;
            capacitance : 0.000782;
            rise_capacitance : 0.000745;
            fall_capacitance : 0.000819;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("0.00558");
                }
                fall_constraint ("scalar") {
                    values ("-0.02899");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.12586");
                }
            }
        }
        pin ("A5") {
            direction : input;
            capacitance : 0.000714;
            rise_capacitance : 0.000677;
            fall_capacitance : 0.000751;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("0.00558");
                }
                fall_constraint ("scalar") {
                    values ("-0.02899");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.12586");
                }
            }
        }
        pin ("A6") {
            direction : input;
            capacitance : 0.000783;
            rise_capacitance : 0.000746;
            fall_capacitance : 0.000820;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("0.00558");
                }
                fall_constraint ("scalar") {
                    values ("-0.02899");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.12586");
                }
            }
        }
        pin ("A7") {
            direction : input;
            capacitance : 0.000684;
            rise_capacitance : 0.000647;
            fall_capacitance : 0.000720;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("0.00558");
                }
                fall_constraint ("scalar") {
                    values ("-0.02899");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.12586");
                }
            }
        }
        pin ("CLK") {
            direction : input;
            capacitance : 0.002004;
            rise_capacitance : 0.002003;
            fall_capacitance : 0.002004;
            clock : true;
            internal_power () {
                rise_power ("power_in_tpl") {
                    index_1 ("0.08000, 0.60000");
                    values ("-0.002433, -0.002434");
                }
                fall_power ("power_in_tpl") {
                    index_1 ("0.08000, 0.60000");
                    values ("0.002531, 0.002519");
                }
            }
        }
        pin ("X") {
            direction : output;
            function : "CLK&(A0|A1|A2|A3|A4|A5|A6|A7)";
            max_capacitance : 0.025000;
            timing () {
                related_pin : "A0";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.14767, 0.34132", \
                            "0.25108, 0.44523");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.08389, 0.35119", \
                            "0.09911, 0.35368");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.015064, 0.019605", \
                            "0.021219, 0.025957");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.15443, 0.34650", \
                            "0.18771, 0.38249");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.09064, 0.35206", \
                            "0.08728, 0.35214");
                }
                cell_fall ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.17430, 0.26395", \
                            "0.36186, 0.45652");
                }
                fall_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.06300, 0.14290", \
                            "0.07234, 0.14978");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.014389, 0.018698", \
                            "0.017227, 0.021890");
                }
                fall_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.033144, 0.033511", \
                            "0.034722, 0.034953");
                }
            }
        }
    }
    cell ("fustr_hd__dom_or16_1") {
        area : 31.2800;
        cell_leakage_power : 0.054272;
        leakage_power () {
            when : "!CLK";
            value : 0.072025;
        }
        leakage_power () {
            when : "CLK&!X";
            value : 0.071817;
        }
        leakage_power () {
            when : "CLK&X";
            value : 0.018974;
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
            pg_type : "primary_power";
        }
        pg_pin ("VGND") {
            voltage_name : "VGND";
            pg_type : "primary_ground";
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
            pg_type : "nwell";
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
            pg_type : "pwell";
        }
        pin ("A0") {
            direction : input;
            capacitance : 0.000725;
            rise_capacitance : 0.000689;
            fall_capacitance : 0.000760;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01405");
                }
                fall_constraint ("scalar") {
                    values ("-0.03332");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.14471");
                }
            }
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.000715;
            rise_capacitance : 0.000680;
            fall_capacitance : 0.000749;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01405");
                }
                fall_constraint ("scalar") {
                    values ("-0.03332");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.14471");
                }
            }
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.000783;
            rise_capacitance : 0.000749;
            fall_capacitance : 0.000818;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01405");
                }
                fall_constraint ("scalar") {
                    values ("-0.03332");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.14471");
                }
            }
        }
        pin ("A3") {
            direction : input;
            capacitance : 0.000715;
            rise_capacitance : 0.000680;
            fall_capacitance : 0.000749;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01405");
                }
                fall_constraint ("scalar") {
                    values ("-0.03332");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.14471");
                }
            }
        }
        pin ("A4") {
            direction : input;
            capacitance : 0.000783;
            rise_capacitance : 0.000749;
            fall_capacitance : 0.000818;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01405");
                }
                fall_constraint ("scalar") {
                    values ("-0.03332");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.14471");
                }
            }
        }
        pin ("A5") {
            direction : input;
            capacitance : 0.000715;
            rise_capacitance : 0.000680;
            fall_capacitance : 0.000749;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01405");
                }
                fall_constraint ("scalar") {
                    values ("-0.03332");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.14471");
                }
            }
        }
        pin ("A6") {
            direction : input;
            capacitance : 0.000783;
            rise_capacitance : 0.000749;
            fall_capacitance : 0.000818;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01405");
                }
                fall_constraint ("scalar") {
                    values ("-0.03332");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.14471");
                }
            }
        }
        pin ("A7") {
            direction : input;
            capacitance : 0.000715;
            rise_capacitance : 0.000680;
            fall_capacitance : 0.000749;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01405");
                }
                fall_constraint ("scalar") {
                    values ("-0.03332");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.14471");
                }
            }
        }
        pin ("A8") {
            direction : input;
            capacitance : 0.000783;
            rise_capacitance : 0.000749;
            fall_capacitance : 0.000818;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01405");
                }
                fall_constraint ("scalar") {
                    values ("-0.03332");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.14471");
                }
            }
        }
        pin ("A9") {
            direction : input;
            capacitance : 0.000715;
            rise_capacitance : 0.000680;
            fall_capacitance : 0.000749;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01405");
                }
                fall_constraint ("scalar") {
                    values ("-0.03332");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.14471");
                }
            }
        }
        pin ("A10") {
            direction : input;
            capacitance : 0.000783;
            rise_capacitance : 0.000749;
            fall_capacitance : 0.000818;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01405");
                }
                fall_constraint ("scalar") {
                    values ("-0.03332");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.14471");
                }
            }
        }
        pin ("A11") {
            direction : input;
            capacitance : 0.000715;
            rise_capacitance : 0.000680;
            fall_capacitance : 0.000749;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01405");
                }
                fall_constraint ("scalar") {
                    values ("-0.03332");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.14471");
                }
            }
        }
        pin ("A12") {
            direction : input;
            capacitance : 0.000783;
            rise_capacitance : 0.000749;
            fall_capacitance : 0.000818;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01405");
                }
                fall_constraint ("scalar") {
                    values ("-0.03332");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.14471");
                }
            }
        }
        pin ("A13") {
            direction : input;
            capacitance : 0.000715;
            rise_capacitance : 0.000681;
            fall_capacitance : 0.000749;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01405");
                }
                fall_constraint ("scalar") {
                    values ("-0.03332");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.14471");
                }
            }
        }
        pin ("A14") {
            direction : input;
            capacitance : 0.000784;
            rise_capacitance : 0.000749;
            fall_capacitance : 0.000818;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01405");
                }
                fall_constraint ("scalar") {
                    values ("-0.03332");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.14471");
                }
            }
        }
        pin ("A15") {
            direction : input;
            capacitance : 0.000685;
            rise_capacitance : 0.000651;
            fall_capacitance : 0.000719;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01405");
                }
                fall_constraint ("scalar") {
                    values ("-0.03332");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.14471");
                }
            }
        }
        pin ("CLK") {
            direction : input;
            capacitance : 0.002000;
            rise_capacitance : 0.002004;
            fall_capacitance : 0.001997;
            clock : true;
            internal_power () {
                rise_power ("power_in_tpl") {
                    index_1 ("0.08000, 0.60000");
                    values ("-0.002433, -0.002433");
                }
                fall_power ("power_in_tpl") {
                    index_1 ("0.08000, 0.60000");
                    values ("0.002558, 0.002531");
                }
            }
        }
        pin ("X") {
            direction : output;
            function : "CLK&(A0|A1|A2|A3|A4|A5|A6|A7|A8|A9|A10|A11|A12|A13|A14|A15)";
            max_capacitance : 0.025000;
            timing () {
                related_pin : "A0";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.16874, 0.36328", \
                            "0.29327, 0.48979");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.08648, 0.35163", \
                            "0.10285, 0.35412");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.016209, 0.020899", \
                            "0.023056, 0.027873");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.17811, 0.37169", \
                            "0.22801, 0.42386");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.09317, 0.35254", \
                            "0.09012, 0.35262");
                }
                cell_fall ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.22271, 0.32219", \
                            "0.42908, 0.53113");
                }
                fall_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.07138, 0.15426", \
                            "0.07859, 0.15993");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.015551, 0.020108", \
                            "0.018362, 0.023129");
                }
                fall_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.046553, 0.046901", \
                            "0.047687, 0.047967");
                }
            }
        }
    }
    cell ("fustr_hd__inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.007476;
        leakage_power () {
            when : "!A";
            value : 0.003805;
        }
        leakage_power () {
            when : "A";
            value : 0.011147;
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
            pg_type : "primary_power";
        }
        pg_pin ("VGND") {
            voltage_name : "VGND";
            pg_type : "primary_ground";
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
            pg_type : "nwell";
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
            pg_type : "pwell";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.001777;
            rise_capacitance : 0.001763;
            fall_capacitance : 0.001791;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.025000;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.08145, 0.26733", \
                            "0.23260, 0.49338");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.07486, 0.33217", \
                            "0.16104, 0.37186");
                }
                cell_fall ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.04077, 0.11962", \
                            "0.05122, 0.23546");
                }
                fall_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.03985, 0.12228", \
                            "0.11765, 0.23640");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.005577, 0.005799", \
                            "0.006378, 0.005831");
                }
                fall_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("-0.000805, -0.000597", \
                            "-0.000208, -0.000587");
                }
            }
        }
    }
}
