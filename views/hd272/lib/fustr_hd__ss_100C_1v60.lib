library ("fustr_hd__ss_100C_1v60") {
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
    nom_temperature : 100.0;
    nom_voltage : 1.60;
    operating_conditions ("ss_100C_1v60") {
        process : 1.0;
        temperature : 100.0;
        voltage : 1.60;
    }
    default_operating_conditions : "ss_100C_1v60";
    voltage_map ("VPWR", 1.60);
    voltage_map ("VGND", 0.00);
    voltage_map ("VPB", 1.60);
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
        cell_leakage_power : 230.777383;
        leakage_power () {
            when : "!CLK";
            value : 0.019281;
        }
        leakage_power () {
            when : "CLK&!X";
            value : 0.010963;
        }
        leakage_power () {
            when : "CLK&X";
            value : 692.301905;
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
            rise_capacitance : 0.000693;
            fall_capacitance : 0.000741;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.05107");
                }
                fall_constraint ("scalar") {
                    values ("-0.13887");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.29595");
                }
            }
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.000707;
            rise_capacitance : 0.000684;
            fall_capacitance : 0.000730;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.05107");
                }
                fall_constraint ("scalar") {
                    values ("-0.13887");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.29595");
                }
            }
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.000775;
            rise_capacitance : 0.000753;
            fall_capacitance : 0.000798;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.05107");
                }
                fall_constraint ("scalar") {
                    values ("-0.13887");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.29595");
                }
            }
        }
        pin ("A3") {
            direction : input;
            capacitance : 0.000677;
            rise_capacitance : 0.000654;
            fall_capacitance : 0.000700;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.05107");
                }
                fall_constraint ("scalar") {
                    values ("-0.13887");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.29595");
                }
            }
        }
        pin ("CLK") {
            direction : input;
            capacitance : 0.001881;
            rise_capacitance : 0.001899;
            fall_capacitance : 0.001864;
            clock : true;
            internal_power () {
                rise_power ("power_in_tpl") {
                    index_1 ("0.08000, 0.60000");
                    values ("-0.001589, -0.001593");
                }
                fall_power ("power_in_tpl") {
                    index_1 ("0.08000, 0.60000");
                    values ("0.001673, 0.001645");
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
                    values ("0.35049, 0.87492", \
                            "0.62109, 1.14781");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.21041, 0.78411", \
                            "0.21137, 0.78457");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.023357, 0.049717", \
                            "0.028717, 0.055306");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.36406, 0.88893", \
                            "0.53377, 1.06190");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.21081, 0.78397", \
                            "0.21343, 0.78382");
                }
                cell_fall ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.29230, 0.48428", \
                            "0.51459, 0.70836");
                }
                fall_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.10778, 0.33360", \
                            "0.11295, 0.33417");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.022600, 0.049017", \
                            "0.024800, 0.051512");
                }
                fall_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.018290, 0.018436", \
                            "0.018323, 0.018508");
                }
            }
        }
    }
    cell ("fustr_hd__dom_or8_1") {
        area : 21.2704;
        cell_leakage_power : 230.759713;
        leakage_power () {
            when : "!CLK";
            value : 0.032575;
        }
        leakage_power () {
            when : "CLK&!X";
            value : -0.055344;
        }
        leakage_power () {
            when : "CLK&X";
            value : 692.301907;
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
            rise_capacitance : 0.000697;
            fall_capacitance : 0.000751;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.06163");
                }
                fall_constraint ("scalar") {
                    values ("-0.15677");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.33375");
                }
            }
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.000714;
            rise_capacitance : 0.000688;
            fall_capacitance : 0.000739;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.06163");
                }
                fall_constraint ("scalar") {
                    values ("-0.15677");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.33375");
                }
            }
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.000782;
            rise_capacitance : 0.000756;
            fall_capacitance : 0.000808;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.06163");
                }
                fall_constraint ("scalar") {
                    values ("-0.15677");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.33375");
                }
            }
        }
        pin ("A3") {
            direction : input;
            capacitance : 0.000714;
            rise_capacitance : 0.000688;
            fall_capacitance : 0.000739;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.06163");
                }
                fall_constraint ("scalar") {
                    values ("-0.15677");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.33375");
                }
            }
        }
        pin ("A4") {
            direction : input;
            capacitance : 0.000782;
            rise_capacitance : 0.000756;
            fall_capacitance : 0.000808;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.06163");
                }
                fall_constraint ("scalar") {
                    values ("-0.15677");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.33375");
                }
            }
        }
        pin ("A5") {
            direction : input;
            capacitance : 0.000714;
            rise_capacitance : 0.000688;
            fall_capacitance : 0.000740;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.06163");
                }
                fall_constraint ("scalar") {
                    values ("-0.15677");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.33375");
                }
            }
        }
        pin ("A6") {
            direction : input;
            capacitance : 0.000782;
            rise_capacitance : 0.000757;
            fall_capacitance : 0.000808;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.06163");
                }
                fall_constraint ("scalar") {
                    values ("-0.15677");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.33375");
                }
            }
        }
        pin ("A7") {
            direction : input;
            capacitance : 0.000684;
            rise_capacitance : 0.000658;
            fall_capacitance : 0.000710;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.06163");
                }
                fall_constraint ("scalar") {
                    values ("-0.15677");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.33375");
                }
            }
        }
        pin ("CLK") {
            direction : input;
            capacitance : 0.001891;
            rise_capacitance : 0.001899;
            fall_capacitance : 0.001882;
            clock : true;
            internal_power () {
                rise_power ("power_in_tpl") {
                    index_1 ("0.08000, 0.60000");
                    values ("-0.001587, -0.001590");
                }
                fall_power ("power_in_tpl") {
                    index_1 ("0.08000, 0.60000");
                    values ("0.001691, 0.001655");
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
                    values ("0.38979, 0.91825", \
                            "0.65904, 1.18853");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.21715, 0.78904", \
                            "0.21707, 0.78893");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.024628, 0.051257", \
                            "0.029435, 0.056162");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.41045, 0.93944", \
                            "0.58840, 1.11849");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.21753, 0.78861", \
                            "0.21885, 0.78833");
                }
                cell_fall ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.35355, 0.55351", \
                            "0.58163, 0.78214");
                }
                fall_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.11918, 0.33839", \
                            "0.11973, 0.33859");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.023905, 0.050577", \
                            "0.025852, 0.052640");
                }
                fall_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.023318, 0.023490", \
                            "0.023291, 0.023488");
                }
            }
        }
    }
    cell ("fustr_hd__dom_or16_1") {
        area : 31.2800;
        cell_leakage_power : 230.424791;
        leakage_power () {
            when : "!CLK";
            value : 0.059138;
        }
        leakage_power () {
            when : "CLK&!X";
            value : -1.086677;
        }
        leakage_power () {
            when : "CLK&X";
            value : 692.301912;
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
            capacitance : 0.000723;
            rise_capacitance : 0.000703;
            fall_capacitance : 0.000744;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.08088");
                }
                fall_constraint ("scalar") {
                    values ("-0.19031");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.40785");
                }
            }
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.000713;
            rise_capacitance : 0.000693;
            fall_capacitance : 0.000733;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.08088");
                }
                fall_constraint ("scalar") {
                    values ("-0.19031");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.40785");
                }
            }
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.000781;
            rise_capacitance : 0.000762;
            fall_capacitance : 0.000800;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.08088");
                }
                fall_constraint ("scalar") {
                    values ("-0.19031");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.40785");
                }
            }
        }
        pin ("A3") {
            direction : input;
            capacitance : 0.000713;
            rise_capacitance : 0.000693;
            fall_capacitance : 0.000733;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.08088");
                }
                fall_constraint ("scalar") {
                    values ("-0.19031");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.40785");
                }
            }
        }
        pin ("A4") {
            direction : input;
            capacitance : 0.000781;
            rise_capacitance : 0.000762;
            fall_capacitance : 0.000800;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.08088");
                }
                fall_constraint ("scalar") {
                    values ("-0.19031");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.40785");
                }
            }
        }
        pin ("A5") {
            direction : input;
            capacitance : 0.000713;
            rise_capacitance : 0.000693;
            fall_capacitance : 0.000733;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.08088");
                }
                fall_constraint ("scalar") {
                    values ("-0.19031");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.40785");
                }
            }
        }
        pin ("A6") {
            direction : input;
            capacitance : 0.000781;
            rise_capacitance : 0.000762;
            fall_capacitance : 0.000800;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.08088");
                }
                fall_constraint ("scalar") {
                    values ("-0.19031");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.40785");
                }
            }
        }
        pin ("A7") {
            direction : input;
            capacitance : 0.000713;
            rise_capacitance : 0.000693;
            fall_capacitance : 0.000733;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.08088");
                }
                fall_constraint ("scalar") {
                    values ("-0.19031");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.40785");
                }
            }
        }
        pin ("A8") {
            direction : input;
            capacitance : 0.000781;
            rise_capacitance : 0.000762;
            fall_capacitance : 0.000800;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.08088");
                }
                fall_constraint ("scalar") {
                    values ("-0.19031");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.40785");
                }
            }
        }
        pin ("A9") {
            direction : input;
            capacitance : 0.000713;
            rise_capacitance : 0.000693;
            fall_capacitance : 0.000733;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.08088");
                }
                fall_constraint ("scalar") {
                    values ("-0.19031");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.40785");
                }
            }
        }
        pin ("A10") {
            direction : input;
            capacitance : 0.000781;
            rise_capacitance : 0.000762;
            fall_capacitance : 0.000800;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.08088");
                }
                fall_constraint ("scalar") {
                    values ("-0.19031");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.40785");
                }
            }
        }
        pin ("A11") {
            direction : input;
            capacitance : 0.000713;
            rise_capacitance : 0.000693;
            fall_capacitance : 0.000733;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.08088");
                }
                fall_constraint ("scalar") {
                    values ("-0.19031");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.40785");
                }
            }
        }
        pin ("A12") {
            direction : input;
            capacitance : 0.000781;
            rise_capacitance : 0.000762;
            fall_capacitance : 0.000800;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.08088");
                }
                fall_constraint ("scalar") {
                    values ("-0.19031");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.40785");
                }
            }
        }
        pin ("A13") {
            direction : input;
            capacitance : 0.000713;
            rise_capacitance : 0.000694;
            fall_capacitance : 0.000733;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.08088");
                }
                fall_constraint ("scalar") {
                    values ("-0.19031");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.40785");
                }
            }
        }
        pin ("A14") {
            direction : input;
            capacitance : 0.000781;
            rise_capacitance : 0.000762;
            fall_capacitance : 0.000801;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.08088");
                }
                fall_constraint ("scalar") {
                    values ("-0.19031");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.40785");
                }
            }
        }
        pin ("A15") {
            direction : input;
            capacitance : 0.000684;
            rise_capacitance : 0.000664;
            fall_capacitance : 0.000704;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("-0.08088");
                }
                fall_constraint ("scalar") {
                    values ("-0.19031");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("scalar") {
                    values ("0.40785");
                }
            }
        }
        pin ("CLK") {
            direction : input;
            capacitance : 0.001880;
            rise_capacitance : 0.001899;
            fall_capacitance : 0.001860;
            clock : true;
            internal_power () {
                rise_power ("power_in_tpl") {
                    index_1 ("0.08000, 0.60000");
                    values ("-0.001580, -0.001585");
                }
                fall_power ("power_in_tpl") {
                    index_1 ("0.08000, 0.60000");
                    values ("0.001714, 0.001664");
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
                    values ("0.46930, 1.00725", \
                            "0.73035, 1.26797");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.23012, 0.79797", \
                            "0.22985, 0.79833");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.027169, 0.054344", \
                            "0.030966, 0.058098");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.50169, 1.04009", \
                            "0.68987, 1.22774");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.23095, 0.79817", \
                            "0.23001, 0.79818");
                }
                cell_fall ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.46979, 0.68823", \
                            "0.69954, 0.91749");
                }
                fall_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.13536, 0.35460", \
                            "0.13691, 0.35275");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.026510, 0.053713", \
                            "0.027945, 0.055128");
                }
                fall_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.033257, 0.033455", \
                            "0.033185, 0.033386");
                }
            }
        }
    }
    cell ("fustr_hd__inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.005167;
        leakage_power () {
            when : "!A";
            value : 0.004392;
        }
        leakage_power () {
            when : "A";
            value : 0.005943;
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
            capacitance : 0.001697;
            rise_capacitance : 0.001696;
            fall_capacitance : 0.001698;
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
                    values ("0.13073, 0.48144", \
                            "0.35900, 0.74005");
                }
                rise_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.12137, 0.61094", \
                            "0.20987, 0.61278");
                }
                cell_fall ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.08461, 0.26448", \
                            "0.23139, 0.49440");
                }
                fall_transition ("delay_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.06346, 0.29767", \
                            "0.16254, 0.33849");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("0.003904, 0.004079", \
                            "0.003727, 0.003856");
                }
                fall_power ("power_tpl") {
                    index_1 ("0.08000, 0.60000");
                    index_2 ("0.004000, 0.025000");
                    values ("-0.000308, -0.000188", \
                            "-0.000579, -0.000353");
                }
            }
        }
    }
}
