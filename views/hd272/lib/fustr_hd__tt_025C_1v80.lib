library ("fustr_hd__tt_025C_1v80") {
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
    nom_temperature : 25.0;
    nom_voltage : 1.80;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.80;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.80);
    voltage_map ("VGND", 0.00);
    voltage_map ("VPB", 1.80);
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
        cell_leakage_power : 0.023841;
        leakage_power () {
            when : "!CLK";
            value : 0.018923;
        }
        leakage_power () {
            when : "CLK&!X";
            value : 0.018996;
        }
        leakage_power () {
            when : "CLK&X";
            value : 0.033604;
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
            capacitance : 0.000717;
            rise_capacitance : 0.000685;
            fall_capacitance : 0.000748;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.00150");
                }
                fall_constraint ("scalar") {
                    values ("-0.03671");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.15931");
                }
            }
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.000707;
            rise_capacitance : 0.000676;
            fall_capacitance : 0.000737;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.00150");
                }
                fall_constraint ("scalar") {
                    values ("-0.03671");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.15931");
                }
            }
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.000775;
            rise_capacitance : 0.000745;
            fall_capacitance : 0.000806;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.00150");
                }
                fall_constraint ("scalar") {
                    values ("-0.03671");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.15931");
                }
            }
        }
        pin ("A3") {
            direction : input;
            capacitance : 0.000677;
            rise_capacitance : 0.000646;
            fall_capacitance : 0.000707;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.00150");
                }
                fall_constraint ("scalar") {
                    values ("-0.03671");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.15931");
                }
            }
        }
        pin ("CLK") {
            direction : input;
            capacitance : 0.001950;
            rise_capacitance : 0.001958;
            fall_capacitance : 0.001942;
            clock : true;
            internal_power () {
                rise_power ("power_in_tpl") {
                    index_1 ("0.08000, 0.60000");
                    values ("-0.002037, -0.002040");
                }
                fall_power ("power_in_tpl") {
                    index_1 ("0.08000, 0.60000");
                    values ("0.002129, 0.002111");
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
                    values ("0.18784, 0.44058", \
                            "0.33446, 0.58859");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.10936, 0.45273", \
                            "0.11935, 0.45477");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.012430, 0.015835", \
                            "0.015934, 0.019533");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.19608, 0.44764", \
                            "0.26859, 0.52332");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.11419, 0.45350", \
                            "0.11244, 0.45374");
                }
                cell_fall ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.20357, 0.32077", \
                            "0.40138, 0.52496");
                }
                fall_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.07403, 0.20103", \
                            "0.08530, 0.20341");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.011747, 0.015003", \
                            "0.012967, 0.016530");
                }
                fall_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.022906, 0.023195", \
                            "0.023156, 0.023488");
                }
            }
        }
    }
    cell ("fustr_hd__dom_or8_1") {
        area : 21.2704;
        cell_leakage_power : 0.032506;
        leakage_power () {
            when : "!CLK";
            value : 0.032007;
        }
        leakage_power () {
            when : "CLK&!X";
            value : 0.031907;
        }
        leakage_power () {
            when : "CLK&X";
            value : 0.033604;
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
            capacitance : 0.000719;
            rise_capacitance : 0.000688;
            fall_capacitance : 0.000749;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01924");
                }
                fall_constraint ("scalar") {
                    values ("-0.04035");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.17525");
                }
            }
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.000709;
            rise_capacitance : 0.000679;
            fall_capacitance : 0.000738;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01924");
                }
                fall_constraint ("scalar") {
                    values ("-0.04035");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.17525");
                }
            }
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.000777;
            rise_capacitance : 0.000748;
            fall_capacitance : 0.000807;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01924");
                }
                fall_constraint ("scalar") {
                    values ("-0.04035");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.17525");
                }
            }
        }
        pin ("A3") {
            direction : input;
            capacitance : 0.000709;
            rise_capacitance : 0.000679;
            fall_capacitance : 0.000738;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01924");
                }
                fall_constraint ("scalar") {
                    values ("-0.04035");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.17525");
                }
            }
        }
        pin ("A4") {
            direction : input;
            capacitance : 0.000777;
            rise_capacitance : 0.000748;
            fall_capacitance : 0.000807;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01924");
                }
                fall_constraint ("scalar") {
                    values ("-0.04035");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.17525");
                }
            }
        }
        pin ("A5") {
            direction : input;
            capacitance : 0.000709;
            rise_capacitance : 0.000679;
            fall_capacitance : 0.000738;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01924");
                }
                fall_constraint ("scalar") {
                    values ("-0.04035");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.17525");
                }
            }
        }
        pin ("A6") {
            direction : input;
            capacitance : 0.000777;
            rise_capacitance : 0.000748;
            fall_capacitance : 0.000807;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01924");
                }
                fall_constraint ("scalar") {
                    values ("-0.04035");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.17525");
                }
            }
        }
        pin ("A7") {
            direction : input;
            capacitance : 0.000679;
            rise_capacitance : 0.000650;
            fall_capacitance : 0.000709;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.01924");
                }
                fall_constraint ("scalar") {
                    values ("-0.04035");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.17525");
                }
            }
        }
        pin ("CLK") {
            direction : input;
            capacitance : 0.001949;
            rise_capacitance : 0.001959;
            fall_capacitance : 0.001940;
            clock : true;
            internal_power () {
                rise_power ("power_in_tpl") {
                    index_1 ("0.08000, 0.60000");
                    values ("-0.002029, -0.002032");
                }
                fall_power ("power_in_tpl") {
                    index_1 ("0.08000, 0.60000");
                    values ("0.002149, 0.002120");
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
                    values ("0.20571, 0.45907", \
                            "0.36991, 0.62435");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.11075, 0.45312", \
                            "0.12032, 0.45418");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.013015, 0.016507", \
                            "0.016909, 0.020495");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.21570, 0.46794", \
                            "0.30163, 0.55684");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.11658, 0.45402", \
                            "0.11507, 0.45405");
                }
                cell_fall ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.24069, 0.36588", \
                            "0.45384, 0.58190");
                }
                fall_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.08010, 0.20618", \
                            "0.08398, 0.20794");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.012252, 0.015690", \
                            "0.013525, 0.017142");
                }
                fall_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.028995, 0.029320", \
                            "0.029123, 0.029444");
                }
            }
        }
    }
    cell ("fustr_hd__dom_or16_1") {
        area : 31.2800;
        cell_leakage_power : 0.042149;
        leakage_power () {
            when : "!CLK";
            value : 0.058170;
        }
        leakage_power () {
            when : "CLK&!X";
            value : 0.034673;
        }
        leakage_power () {
            when : "CLK&X";
            value : 0.033604;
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
            rise_capacitance : 0.000692;
            fall_capacitance : 0.000750;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.03698");
                }
                fall_constraint ("scalar") {
                    values ("-0.04746");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.20616");
                }
            }
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.000711;
            rise_capacitance : 0.000683;
            fall_capacitance : 0.000739;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.03698");
                }
                fall_constraint ("scalar") {
                    values ("-0.04746");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.20616");
                }
            }
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.000779;
            rise_capacitance : 0.000752;
            fall_capacitance : 0.000807;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.03698");
                }
                fall_constraint ("scalar") {
                    values ("-0.04746");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.20616");
                }
            }
        }
        pin ("A3") {
            direction : input;
            capacitance : 0.000711;
            rise_capacitance : 0.000683;
            fall_capacitance : 0.000739;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.03698");
                }
                fall_constraint ("scalar") {
                    values ("-0.04746");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.20616");
                }
            }
        }
        pin ("A4") {
            direction : input;
            capacitance : 0.000779;
            rise_capacitance : 0.000752;
            fall_capacitance : 0.000807;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.03698");
                }
                fall_constraint ("scalar") {
                    values ("-0.04746");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.20616");
                }
            }
        }
        pin ("A5") {
            direction : input;
            capacitance : 0.000711;
            rise_capacitance : 0.000683;
            fall_capacitance : 0.000739;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.03698");
                }
                fall_constraint ("scalar") {
                    values ("-0.04746");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.20616");
                }
            }
        }
        pin ("A6") {
            direction : input;
            capacitance : 0.000779;
            rise_capacitance : 0.000752;
            fall_capacitance : 0.000807;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.03698");
                }
                fall_constraint ("scalar") {
                    values ("-0.04746");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.20616");
                }
            }
        }
        pin ("A7") {
            direction : input;
            capacitance : 0.000711;
            rise_capacitance : 0.000683;
            fall_capacitance : 0.000739;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.03698");
                }
                fall_constraint ("scalar") {
                    values ("-0.04746");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.20616");
                }
            }
        }
        pin ("A8") {
            direction : input;
            capacitance : 0.000779;
            rise_capacitance : 0.000752;
            fall_capacitance : 0.000807;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.03698");
                }
                fall_constraint ("scalar") {
                    values ("-0.04746");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.20616");
                }
            }
        }
        pin ("A9") {
            direction : input;
            capacitance : 0.000711;
            rise_capacitance : 0.000683;
            fall_capacitance : 0.000739;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.03698");
                }
                fall_constraint ("scalar") {
                    values ("-0.04746");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.20616");
                }
            }
        }
        pin ("A10") {
            direction : input;
            capacitance : 0.000779;
            rise_capacitance : 0.000752;
            fall_capacitance : 0.000807;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.03698");
                }
                fall_constraint ("scalar") {
                    values ("-0.04746");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.20616");
                }
            }
        }
        pin ("A11") {
            direction : input;
            capacitance : 0.000711;
            rise_capacitance : 0.000683;
            fall_capacitance : 0.000739;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.03698");
                }
                fall_constraint ("scalar") {
                    values ("-0.04746");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.20616");
                }
            }
        }
        pin ("A12") {
            direction : input;
            capacitance : 0.000779;
            rise_capacitance : 0.000752;
            fall_capacitance : 0.000807;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.03698");
                }
                fall_constraint ("scalar") {
                    values ("-0.04746");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.20616");
                }
            }
        }
        pin ("A13") {
            direction : input;
            capacitance : 0.000711;
            rise_capacitance : 0.000684;
            fall_capacitance : 0.000739;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.03698");
                }
                fall_constraint ("scalar") {
                    values ("-0.04746");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.20616");
                }
            }
        }
        pin ("A14") {
            direction : input;
            capacitance : 0.000780;
            rise_capacitance : 0.000752;
            fall_capacitance : 0.000807;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.03698");
                }
                fall_constraint ("scalar") {
                    values ("-0.04746");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.20616");
                }
            }
        }
        pin ("A15") {
            direction : input;
            capacitance : 0.000682;
            rise_capacitance : 0.000654;
            fall_capacitance : 0.000709;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.03698");
                }
                fall_constraint ("scalar") {
                    values ("-0.04746");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.20616");
                }
            }
        }
        pin ("CLK") {
            direction : input;
            capacitance : 0.001948;
            rise_capacitance : 0.001959;
            fall_capacitance : 0.001938;
            clock : true;
            internal_power () {
                rise_power ("power_in_tpl") {
                    index_1 ("0.08000, 0.60000");
                    values ("-0.002013, -0.002013");
                }
                fall_power ("power_in_tpl") {
                    index_1 ("0.08000, 0.60000");
                    values ("0.002176, 0.002131");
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
                    values ("0.24044, 0.49617", \
                            "0.42414, 0.68077");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.11552, 0.45409", \
                            "0.12142, 0.45582");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.014146, 0.017831", \
                            "0.018291, 0.021947");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.25374, 0.50858", \
                            "0.36051, 0.61779");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.11724, 0.45434", \
                            "0.11869, 0.45482");
                }
                cell_fall ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.31362, 0.45276", \
                            "0.53769, 0.67697");
                }
                fall_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.09468, 0.21754", \
                            "0.09071, 0.21758");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.013276, 0.017019", \
                            "0.014683, 0.018427");
                }
                fall_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.041098, 0.041442", \
                            "0.041046, 0.041364");
                }
            }
        }
    }
    cell ("fustr_hd__inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.004559;
        leakage_power () {
            when : "!A";
            value : 0.003295;
        }
        leakage_power () {
            when : "A";
            value : 0.005822;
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
            capacitance : 0.001740;
            rise_capacitance : 0.001732;
            fall_capacitance : 0.001749;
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
                    values ("0.09846, 0.34055", \
                            "0.28655, 0.58533");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.08510, 0.42600", \
                            "0.18091, 0.44452");
                }
                cell_fall ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.05876, 0.16748", \
                            "0.12506, 0.34386");
                }
                fall_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.04408, 0.17920", \
                            "0.13585, 0.26865");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.004777, 0.005057", \
                            "0.004828, 0.004781");
                }
                fall_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("-0.000565, -0.000382", \
                            "-0.000689, -0.000580");
                }
            }
        }
    }
}
