/* dlxtn_1 of samples/sky130_fd_sc_hd__dlxtn_1__tt_025C_1v80.lib (the flow at commit 28657f5), for the hand sum of the timed path through the latch */
library ("isotau_hd_tt_025C_1v80") {
    /* isotau run: make lib CORNER=tt_025C_1v80 on build/extracted/sky130_fd_sc_hd__dlxtn_1.spice (signoff extract) with ngspice-45 */
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VSS", 0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    define (metastability_tau_fall, timing, float);
    define (metastability_tau_rise, timing, float);
    define (metastability_window_fall, timing, float);
    define (metastability_window_rise, timing, float);
    lu_table_template ("isotau_constraint_3") {
        variable_1 : related_pin_transition;
        index_1 ("1, 2, 3");
    }
    lu_table_template ("isotau_constraint_3x3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("isotau_delay_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("sky130_fd_sc_hd__dlxtn_1") {
        area : 15.0144;
        cell_leakage_power : 0.009023971154;
        leakage_power () {
            when : "!D&!GATE_N&!Q";
            value : 0.009789185088;
        }
        leakage_power () {
            when : "!D&GATE_N&!Q";
            value : 0.009829278017;
        }
        leakage_power () {
            when : "!D&GATE_N&Q";
            value : 0.005749447793;
        }
        leakage_power () {
            when : "D&!GATE_N&Q";
            value : 0.00820841832;
        }
        leakage_power () {
            when : "D&GATE_N&!Q";
            value : 0.01235908875;
        }
        leakage_power () {
            when : "D&GATE_N&Q";
            value : 0.008208408953;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        latch ("IQ", "IQ_N") {
            enable : "!GATE_N";
            data_in : "D";
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002022580278;
            rise_capacitance : 0.002022638333;
            fall_capacitance : 0.002022522222;
            max_transition : 1.5;
            timing () {
                related_pin : "GATE_N";
                timing_type : "setup_rising";
                metastability_tau_rise : 0.04827155424;
                metastability_window_rise : 0.7859612713;
                metastability_tau_fall : 0.06307087008;
                metastability_window_fall : 0.03685154168;
                rise_constraint ("isotau_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1749071509, 0.2567387108, 0.2711060839", \
                        "0.06496551318, 0.1449230679, 0.159290441", \
                        "0.008745357544, 0.09057691742, 0.1049442905");
                }
                fall_constraint ("isotau_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1161883217, 0.2929694777, 0.4959867064", \
                        "0.08932758063, 0.2642347315, 0.4610052762", \
                        "0.1393010523, 0.3104601928, 0.4972360432");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "hold_rising";
                rise_constraint ("isotau_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.1692851353, -0.2448700112, -0.2598620527", \
                        "-0.05934349762, -0.1349283735, -0.149920415", \
                        "-0.003748010376, -0.08120689148, -0.09619893298");
                }
                fall_constraint ("isotau_constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.1111909745, -0.2873474622, -0.492238696", \
                        "-0.07496020752, -0.2504920268, -0.4522599187", \
                        "-0.09932227496, -0.2723554207, -0.4741233126");
                }
            }
        }
        pin ("GATE_N") {
            direction : "input";
            clock : "true";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001986357778;
            rise_capacitance : 0.001983173333;
            fall_capacitance : 0.001989542222;
            max_transition : 1.5;
            timing () {
                related_pin : "GATE_N";
                timing_type : "min_pulse_width";
                fall_constraint ("isotau_constraint_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.2545647305, 0.8333333333, 2.5");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.162058;
            timing () {
                related_pin : "GATE_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("isotau_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.3843158, 0.3916345, 0.408811, 0.4511025, 0.5597623, 0.8419831, 1.579842", \
                        "0.3893123, 0.3966313, 0.4138062, 0.4560981, 0.5647586, 0.8469767, 1.584834", \
                        "0.4020769, 0.4093949, 0.4265715, 0.468864, 0.5775239, 0.8597426, 1.5976", \
                        "0.4334022, 0.4407209, 0.4578985, 0.5001931, 0.6088557, 0.8910789, 1.628942", \
                        "0.503044, 0.510363, 0.5275424, 0.5698397, 0.6785092, 0.9607443, 1.698626", \
                        "0.6244922, 0.631812, 0.6489899, 0.6912907, 0.7999668, 1.082209, 1.820107", \
                        "0.8209816, 0.8282996, 0.8454797, 0.8877913, 0.9964761, 1.278726, 2.016641");
                }
                rise_transition ("isotau_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.02572142, 0.03314568, 0.05357717, 0.1103921, 0.2628321, 0.663558, 1.714651", \
                        "0.02572953, 0.03314067, 0.05357651, 0.1103905, 0.2628319, 0.6635581, 1.714651", \
                        "0.02570586, 0.03315122, 0.0535771, 0.1103941, 0.2628309, 0.6635577, 1.714651", \
                        "0.02571374, 0.03315377, 0.05357034, 0.1103972, 0.2628296, 0.6635574, 1.714651", \
                        "0.02570367, 0.03315152, 0.05357758, 0.1103943, 0.2628309, 0.6635578, 1.714651", \
                        "0.02572078, 0.03313305, 0.05357094, 0.1103904, 0.2628317, 0.6635581, 1.714651", \
                        "0.02569122, 0.03312533, 0.05354879, 0.1103913, 0.2628291, 0.6635582, 1.714651");
                }
                cell_fall ("isotau_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.2487656, 0.2541677, 0.2653959, 0.2880854, 0.3377601, 0.4610433, 0.7828852", \
                        "0.2538062, 0.2592064, 0.2704339, 0.2931243, 0.3427991, 0.4660827, 0.7879241", \
                        "0.2666193, 0.2720222, 0.2832502, 0.3059396, 0.3556141, 0.478898, 0.8007394", \
                        "0.2981047, 0.3035103, 0.3147346, 0.3374261, 0.3871002, 0.5103846, 0.832226", \
                        "0.3697583, 0.3751605, 0.3863895, 0.4090812, 0.4587581, 0.5820428, 0.9038845", \
                        "0.5023103, 0.5077222, 0.5189672, 0.541686, 0.5913862, 0.7146812, 1.036522", \
                        "0.7185638, 0.7240085, 0.7353034, 0.7580947, 0.8078646, 0.9311824, 1.253021");
                }
                fall_transition ("isotau_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01829492, 0.02204704, 0.03076673, 0.05237807, 0.1100654, 0.2688564, 0.6918067", \
                        "0.01829082, 0.02204338, 0.03076978, 0.05237996, 0.1100631, 0.2688564, 0.6918067", \
                        "0.01830255, 0.02204781, 0.03076757, 0.05237643, 0.1100667, 0.2688564, 0.6918066", \
                        "0.01832375, 0.02204413, 0.03076559, 0.05236867, 0.11007, 0.268856, 0.6918063", \
                        "0.01829637, 0.02205339, 0.03077367, 0.05238394, 0.1100662, 0.2688568, 0.6918067", \
                        "0.01839726, 0.02214274, 0.03085992, 0.05243876, 0.1100967, 0.2688631, 0.6918066", \
                        "0.01866242, 0.02239118, 0.03108105, 0.05260546, 0.1101754, 0.2688797, 0.6918072");
                }
            }
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("isotau_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.3092039, 0.3164781, 0.3335994, 0.3758921, 0.4848544, 0.7674646, 1.505716", \
                        "0.3137373, 0.3210117, 0.3381318, 0.3804247, 0.4893843, 0.7719926, 1.510242", \
                        "0.3241086, 0.3313808, 0.3485049, 0.3907959, 0.4997438, 0.7823427, 1.520586", \
                        "0.3427357, 0.3500101, 0.3671302, 0.4094233, 0.5183705, 0.8009758, 1.539232", \
                        "0.3668341, 0.3741063, 0.3912305, 0.4335215, 0.5424693, 0.8250941, 1.563382", \
                        "0.3911051, 0.3983787, 0.4155032, 0.4577945, 0.5667347, 0.8493771, 1.58771", \
                        "0.3986941, 0.4059698, 0.423091, 0.4653836, 0.574284, 0.8569066, 1.595263");
                }
                rise_transition ("isotau_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.02561266, 0.03299991, 0.0534456, 0.1103696, 0.2628329, 0.6635584, 1.714651", \
                        "0.02561476, 0.03299443, 0.05344923, 0.110367, 0.2628339, 0.6635584, 1.714651", \
                        "0.02557627, 0.03299719, 0.05345521, 0.1103678, 0.2628338, 0.6635588, 1.714651", \
                        "0.02561576, 0.03299809, 0.05344733, 0.1103683, 0.2628336, 0.6635581, 1.714651", \
                        "0.02558243, 0.0330009, 0.05345247, 0.1103698, 0.2628329, 0.6635587, 1.714651", \
                        "0.025592, 0.03300452, 0.05345134, 0.1103716, 0.2628339, 0.6635581, 1.714651", \
                        "0.02562506, 0.03300636, 0.05345186, 0.1103702, 0.2628345, 0.6635585, 1.714651");
                }
                cell_fall ("isotau_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.2117848, 0.2170506, 0.2281217, 0.2506953, 0.3003577, 0.4233399, 0.7393414", \
                        "0.2166433, 0.2219087, 0.23298, 0.2555536, 0.3052155, 0.4282196, 0.7443419", \
                        "0.2296054, 0.2348688, 0.2459412, 0.2685145, 0.3181754, 0.4412273, 0.7576337", \
                        "0.2613772, 0.2666403, 0.277713, 0.3002863, 0.3499445, 0.4730848, 0.7901158", \
                        "0.3238951, 0.3291583, 0.3402363, 0.3628086, 0.4124675, 0.535733, 0.8539368", \
                        "0.4258807, 0.4311525, 0.442231, 0.4648137, 0.5144786, 0.6378391, 0.9577246", \
                        "0.5930583, 0.5983289, 0.6094235, 0.6320265, 0.6817083, 0.8050981, 1.12653");
                }
                fall_transition ("isotau_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01771153, 0.0214191, 0.03033676, 0.05213961, 0.1099836, 0.2688514, 0.6918075", \
                        "0.01771113, 0.02141959, 0.03033705, 0.05213982, 0.1099834, 0.268851, 0.6918074", \
                        "0.01770758, 0.02142224, 0.03033845, 0.05214086, 0.1099821, 0.2688502, 0.6918072", \
                        "0.01770723, 0.02142266, 0.03033873, 0.05214107, 0.1099819, 0.2688486, 0.6918066", \
                        "0.01766732, 0.02145275, 0.03033239, 0.05213956, 0.109984, 0.2688469, 0.6918071", \
                        "0.01772164, 0.02147662, 0.03034029, 0.05214365, 0.109994, 0.2688454, 0.6918069", \
                        "0.01779085, 0.02152511, 0.03042741, 0.05220698, 0.1100106, 0.2688511, 0.6918068");
                }
            }
        }
    }
}
