/* Written by swathbank/liberty/characterise.py from ngspice on the extracted netlists. */
library ("swathbank__ss_100C_1v60") {
    technology ("cmos");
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
    default_max_transition : 1.5;
    default_cell_leakage_power : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_fanout_load : 1;
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.6;
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0);
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6;
        process : 1;
        temperature : 100;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_driver") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.45, 0.64, 1, 1.5");
        index_2("0.001, 0.003, 0.006, 0.012, 0.02, 0.03, 0.045, 0.07");
    }
    power_lut_template ("energy_driver") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.45, 0.64, 1, 1.5");
        index_2("0.001, 0.003, 0.006, 0.012, 0.02, 0.03, 0.045, 0.07");
    }
    lu_table_template ("delay_core") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.45, 0.64, 1, 1.5");
        index_2("0.0005, 0.001, 0.002, 0.003, 0.005, 0.008, 0.012, 0.02");
    }
    power_lut_template ("energy_core") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.45, 0.64, 1, 1.5");
        index_2("0.0005, 0.001, 0.002, 0.003, 0.005, 0.008, 0.012, 0.02");
    }
    power_lut_template ("energy_input") {
        variable_1 : "input_transition_time";
        index_1("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.45, 0.64, 1, 1.5");
    }
    lu_table_template ("constraint") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.01, 0.5, 1.5");
        index_2("0.01, 0.5, 1.5");
    }
    cell ("swb_ckdrv_1") {
        area : 32.5312;
        cell_leakage_power : 0.0935141;
        leakage_power () {
            value : 0.0893115;
            when : "CLK";
        }
        leakage_power () {
            value : 0.0977166;
            when : "!CLK";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 0.018655;
            rise_capacitance : 0.0186165;
            fall_capacitance : 0.0186936;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CKN") {
            direction : "output";
            function : "!CLK";
            max_capacitance : 0.0491;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                cell_rise ("delay_driver") {
                    values( \
                    "0.0202981, 0.0229078, 0.0273353, 0.0351958, 0.0456333, 0.0585261, 0.0777397, 0.109645", \
                    "0.0251438, 0.027973, 0.0319464, 0.0400892, 0.0505852, 0.0635649, 0.0828313, 0.114829", \
                    "0.0349587, 0.037743, 0.0419182, 0.0499833, 0.0605316, 0.0735688, 0.0929187, 0.124968", \
                    "0.0511121, 0.0552913, 0.0609087, 0.0697469, 0.0802625, 0.0933016, 0.112696, 0.144866", \
                    "0.0746288, 0.0814549, 0.089929, 0.103733, 0.118272, 0.133187, 0.152587, 0.184712", \
                    "0.109037, 0.119616, 0.132999, 0.154584, 0.177238, 0.200037, 0.227867, 0.26486", \
                    "0.131006, 0.144175, 0.161011, 0.187936, 0.216117, 0.244485, 0.278967, 0.324508", \
                    "0.158106, 0.174636, 0.195665, 0.22954, 0.264977, 0.300614, 0.343764, 0.400581", \
                    "0.200632, 0.222264, 0.249964, 0.294862, 0.342116, 0.389638, 0.447201, 0.522748", \
                    "0.249448, 0.276681, 0.311825, 0.369257, 0.430136, 0.491728, 0.566468, 0.664546");
                }
                rise_transition ("delay_driver") {
                    values( \
                    "0.0152982, 0.0175346, 0.0234743, 0.0337242, 0.047832, 0.0659509, 0.0926758, 0.137436", \
                    "0.0146816, 0.0184404, 0.0236906, 0.0339142, 0.0482013, 0.0657699, 0.092749, 0.137316", \
                    "0.0170372, 0.0189637, 0.0238082, 0.0337253, 0.0479218, 0.065926, 0.092712, 0.137424", \
                    "0.0249056, 0.0268436, 0.0300697, 0.0379495, 0.0497681, 0.0662172, 0.0927475, 0.137317", \
                    "0.0372996, 0.0412651, 0.0459423, 0.0543149, 0.0627644, 0.0756515, 0.0976731, 0.138431", \
                    "0.0599844, 0.0651761, 0.0724101, 0.0836075, 0.0959669, 0.10891, 0.125819, 0.157304", \
                    "0.0758019, 0.0823485, 0.0908314, 0.104885, 0.119526, 0.134919, 0.154423, 0.182457", \
                    "0.0962647, 0.104969, 0.115868, 0.133047, 0.15104, 0.16946, 0.192577, 0.224481", \
                    "0.130113, 0.14188, 0.156774, 0.179994, 0.204032, 0.228021, 0.257335, 0.296968", \
                    "0.170001, 0.185693, 0.205381, 0.236481, 0.268124, 0.299429, 0.337014, 0.38669");
                }
                cell_fall ("delay_driver") {
                    values( \
                    "0.0210948, 0.0239241, 0.0280654, 0.0358026, 0.0458886, 0.0583225, 0.0768007, 0.107456", \
                    "0.0247791, 0.0275951, 0.0315917, 0.0396098, 0.0498441, 0.062372, 0.0809546, 0.111692", \
                    "0.0324954, 0.0353645, 0.0394782, 0.0475023, 0.0578691, 0.0705762, 0.0892807, 0.120162", \
                    "0.0438463, 0.0484587, 0.0540199, 0.0636501, 0.074278, 0.0870384, 0.105865, 0.136897", \
                    "0.0593409, 0.0658345, 0.0743632, 0.0884506, 0.103782, 0.11965, 0.139565, 0.170631", \
                    "0.078743, 0.0885163, 0.101127, 0.122102, 0.144767, 0.168259, 0.197424, 0.237011", \
                    "0.0890867, 0.101063, 0.116542, 0.142186, 0.169828, 0.198275, 0.233659, 0.281583", \
                    "0.099683, 0.114462, 0.133631, 0.165165, 0.199097, 0.234027, 0.277333, 0.335805", \
                    "0.111502, 0.130744, 0.155663, 0.196757, 0.24092, 0.28625, 0.342396, 0.417904", \
                    "0.118107, 0.142425, 0.174011, 0.226109, 0.282116, 0.339682, 0.410848, 0.506442");
                }
                fall_transition ("delay_driver") {
                    values( \
                    "0.0135769, 0.0158192, 0.0210409, 0.0301752, 0.0432809, 0.0593651, 0.0835864, 0.124227", \
                    "0.0123174, 0.0164895, 0.0207657, 0.0305364, 0.0431315, 0.0593701, 0.0837226, 0.124279", \
                    "0.0144501, 0.0176915, 0.0217562, 0.0305161, 0.0432754, 0.0594275, 0.0836985, 0.124212", \
                    "0.022717, 0.0250257, 0.0280385, 0.0350314, 0.0459443, 0.0602253, 0.0835542, 0.124277", \
                    "0.033602, 0.0375588, 0.0427477, 0.0513052, 0.0610987, 0.0723414, 0.0913578, 0.126854", \
                    "0.0527432, 0.0587453, 0.0663292, 0.0786303, 0.0923955, 0.106573, 0.124881, 0.152502", \
                    "0.0663165, 0.07364, 0.082833, 0.0979611, 0.114009, 0.130952, 0.152157, 0.182048", \
                    "0.0845462, 0.0935294, 0.104864, 0.123164, 0.1426, 0.162695, 0.188039, 0.223077", \
                    "0.11534, 0.127113, 0.141877, 0.165491, 0.190426, 0.215994, 0.247783, 0.29124", \
                    "0.152892, 0.167909, 0.186904, 0.217237, 0.248903, 0.280983, 0.32049, 0.374026");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_driver") {
                    values( \
                    "0.039749, 0.0400423, 0.0404432, 0.0409662, 0.0414146, 0.0418786, 0.0423712, 0.043008", \
                    "0.0394328, 0.0396597, 0.0400539, 0.0406734, 0.0411714, 0.0416732, 0.0422317, 0.0428707", \
                    "0.0389893, 0.0391878, 0.0395173, 0.0401, 0.0406633, 0.0412296, 0.0418564, 0.0425444", \
                    "0.0388942, 0.0390177, 0.0391916, 0.0396272, 0.0401833, 0.0407224, 0.0413701, 0.0421317", \
                    "0.0386943, 0.0388141, 0.0390027, 0.0393292, 0.03972, 0.0402444, 0.0408789, 0.0416325", \
                    "0.0385916, 0.0386431, 0.0388188, 0.0391221, 0.0394789, 0.0398604, 0.0403045, 0.0409309", \
                    "0.0387284, 0.0387997, 0.0388727, 0.0390727, 0.0393328, 0.0396343, 0.0400277, 0.0405533", \
                    "0.0390906, 0.0390691, 0.0390679, 0.0391787, 0.0393718, 0.0395829, 0.0398781, 0.0403198", \
                    "0.0398577, 0.0397755, 0.0397291, 0.0397132, 0.0397442, 0.0398322, 0.0400045, 0.0403021", \
                    "0.0412105, 0.0410682, 0.0409103, 0.0407463, 0.0406371, 0.0405942, 0.0405965, 0.0406989");
                }
                fall_power ("energy_driver") {
                    values( \
                    "0.018179, 0.0184914, 0.0189586, 0.0195741, 0.0199559, 0.020413, 0.020767, 0.0211356", \
                    "0.0175648, 0.0178957, 0.0183764, 0.0191507, 0.0196329, 0.0201353, 0.0205561, 0.0209797", \
                    "0.0170902, 0.0173542, 0.0176943, 0.0183912, 0.0190863, 0.0195762, 0.0201284, 0.0206342", \
                    "0.0166295, 0.0167523, 0.0171029, 0.0177165, 0.0182667, 0.0188955, 0.0194691, 0.0200877", \
                    "0.015968, 0.0161508, 0.0163981, 0.0169745, 0.0173792, 0.0179583, 0.0185363, 0.0192309", \
                    "0.0157839, 0.0159319, 0.0161157, 0.0163227, 0.0166074, 0.0169845, 0.0174981, 0.018119", \
                    "0.0158519, 0.0159548, 0.0160674, 0.016192, 0.0165216, 0.0167946, 0.017207, 0.0176878", \
                    "0.0161186, 0.0161543, 0.0162402, 0.0162899, 0.0164911, 0.0166762, 0.0169849, 0.0174158", \
                    "0.0169274, 0.0168864, 0.0168154, 0.016834, 0.0168385, 0.0169439, 0.0170765, 0.0173478", \
                    "0.0182546, 0.0181293, 0.0180274, 0.0178524, 0.0177212, 0.0176924, 0.0176866, 0.0177621");
                }
            }
        }
        pin ("CKP") {
            direction : "output";
            function : "CLK";
            max_capacitance : 0.0652;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                cell_rise ("delay_driver") {
                    values( \
                    "0.103172, 0.106542, 0.111092, 0.119219, 0.128734, 0.13945, 0.154211, 0.177195", \
                    "0.10746, 0.110841, 0.115456, 0.123572, 0.13307, 0.143786, 0.158554, 0.181502", \
                    "0.116066, 0.119501, 0.124046, 0.132172, 0.141676, 0.152386, 0.167137, 0.190123", \
                    "0.133205, 0.136517, 0.141094, 0.149162, 0.158645, 0.16934, 0.184112, 0.207096", \
                    "0.167285, 0.170669, 0.175164, 0.183226, 0.192671, 0.203338, 0.218061, 0.241072", \
                    "0.226567, 0.230331, 0.23528, 0.243958, 0.25394, 0.26502, 0.280098, 0.303315", \
                    "0.263849, 0.267971, 0.273449, 0.282831, 0.293443, 0.305075, 0.320724, 0.344488", \
                    "0.308317, 0.31305, 0.319162, 0.329549, 0.341114, 0.353524, 0.369934, 0.394433", \
                    "0.373427, 0.378988, 0.386311, 0.398539, 0.411883, 0.425759, 0.443679, 0.469602", \
                    "0.439925, 0.446618, 0.455368, 0.469769, 0.485407, 0.501398, 0.521464, 0.549529");
                }
                rise_transition ("delay_driver") {
                    values( \
                    "0.0280259, 0.0298675, 0.0337109, 0.0404708, 0.0488704, 0.0600584, 0.0766002, 0.10461", \
                    "0.0271676, 0.030422, 0.0332571, 0.0403423, 0.0491787, 0.0601709, 0.0765535, 0.104693", \
                    "0.0276485, 0.0303385, 0.0335037, 0.0405558, 0.0488433, 0.0602074, 0.0764534, 0.104632", \
                    "0.027953, 0.0293693, 0.0337324, 0.0402558, 0.0492022, 0.059879, 0.0767142, 0.104703", \
                    "0.0281603, 0.0303235, 0.0338154, 0.0407752, 0.0489515, 0.0603669, 0.0766546, 0.104674", \
                    "0.0329215, 0.0348615, 0.0384868, 0.044361, 0.0525502, 0.0633984, 0.0789378, 0.106258", \
                    "0.0370503, 0.0395148, 0.0426898, 0.0489277, 0.0568738, 0.066911, 0.0824513, 0.109071", \
                    "0.043239, 0.0454977, 0.048259, 0.0547959, 0.0624589, 0.0724311, 0.0872832, 0.11296", \
                    "0.053292, 0.055856, 0.0591681, 0.0654438, 0.0730684, 0.0822408, 0.0962256, 0.120542", \
                    "0.0653241, 0.0683374, 0.0721297, 0.0786529, 0.0865938, 0.0955792, 0.108889, 0.131561");
                }
                cell_fall ("delay_driver") {
                    values( \
                    "0.192861, 0.197147, 0.203164, 0.213547, 0.225403, 0.238456, 0.255868, 0.281691", \
                    "0.197751, 0.202208, 0.208054, 0.218432, 0.230361, 0.243442, 0.260853, 0.286643", \
                    "0.207575, 0.211903, 0.21794, 0.228286, 0.24015, 0.253204, 0.270626, 0.296447", \
                    "0.226914, 0.231387, 0.237263, 0.24762, 0.259531, 0.272621, 0.290006, 0.315815", \
                    "0.266366, 0.270741, 0.276672, 0.287035, 0.298932, 0.311936, 0.329319, 0.355086", \
                    "0.346233, 0.350655, 0.356536, 0.366848, 0.378681, 0.391708, 0.40899, 0.434721", \
                    "0.411174, 0.415459, 0.421424, 0.431712, 0.443502, 0.45647, 0.473779, 0.499512", \
                    "0.499965, 0.504696, 0.511044, 0.521908, 0.534182, 0.547496, 0.565046, 0.590992", \
                    "0.643444, 0.648898, 0.656213, 0.668699, 0.682605, 0.697305, 0.716382, 0.743931", \
                    "0.810465, 0.816926, 0.825524, 0.839961, 0.855912, 0.872557, 0.893691, 0.923433");
                }
                fall_transition ("delay_driver") {
                    values( \
                    "0.037889, 0.0409541, 0.0446251, 0.0519964, 0.060428, 0.0708168, 0.0861477, 0.11102", \
                    "0.0383095, 0.0405307, 0.0447482, 0.0516696, 0.0606595, 0.0711343, 0.0861082, 0.110788", \
                    "0.0379512, 0.040919, 0.0445822, 0.0519877, 0.0603412, 0.0709263, 0.0862037, 0.110981", \
                    "0.0382891, 0.0406808, 0.0447689, 0.0515978, 0.0607207, 0.071149, 0.0860365, 0.110854", \
                    "0.0381589, 0.0406828, 0.0446244, 0.0518991, 0.0604544, 0.0710775, 0.0862522, 0.110961", \
                    "0.0382527, 0.0408529, 0.0448298, 0.0517764, 0.0608945, 0.0713099, 0.0862618, 0.111133", \
                    "0.0382629, 0.0416254, 0.0454027, 0.0525395, 0.0611672, 0.0714088, 0.0866874, 0.111486", \
                    "0.0436058, 0.046481, 0.0497229, 0.0564043, 0.0650713, 0.0749627, 0.0892245, 0.11322", \
                    "0.0538154, 0.0568669, 0.0605832, 0.0674358, 0.0757278, 0.085305, 0.0990837, 0.122097", \
                    "0.0663057, 0.0696987, 0.0739627, 0.081252, 0.0896744, 0.0993118, 0.112669, 0.134654");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_driver") {
                    values( \
                    "0.018179, 0.0184914, 0.0189586, 0.0195741, 0.0199559, 0.020413, 0.020767, 0.0211356", \
                    "0.0175648, 0.0178957, 0.0183764, 0.0191507, 0.0196329, 0.0201353, 0.0205561, 0.0209797", \
                    "0.0170902, 0.0173542, 0.0176943, 0.0183912, 0.0190863, 0.0195762, 0.0201284, 0.0206342", \
                    "0.0166295, 0.0167523, 0.0171029, 0.0177165, 0.0182667, 0.0188955, 0.0194691, 0.0200877", \
                    "0.015968, 0.0161508, 0.0163981, 0.0169745, 0.0173792, 0.0179583, 0.0185363, 0.0192309", \
                    "0.0157839, 0.0159319, 0.0161157, 0.0163227, 0.0166074, 0.0169845, 0.0174981, 0.018119", \
                    "0.0158519, 0.0159548, 0.0160674, 0.016192, 0.0165216, 0.0167946, 0.017207, 0.0176878", \
                    "0.0161186, 0.0161543, 0.0162402, 0.0162899, 0.0164911, 0.0166762, 0.0169849, 0.0174158", \
                    "0.0169274, 0.0168864, 0.0168154, 0.016834, 0.0168385, 0.0169439, 0.0170765, 0.0173478", \
                    "0.0182546, 0.0181293, 0.0180274, 0.0178524, 0.0177212, 0.0176924, 0.0176866, 0.0177621");
                }
                fall_power ("energy_driver") {
                    values( \
                    "0.039749, 0.0400423, 0.0404432, 0.0409662, 0.0414146, 0.0418786, 0.0423712, 0.043008", \
                    "0.0394328, 0.0396597, 0.0400539, 0.0406734, 0.0411714, 0.0416732, 0.0422317, 0.0428707", \
                    "0.0389893, 0.0391878, 0.0395173, 0.0401, 0.0406633, 0.0412296, 0.0418564, 0.0425444", \
                    "0.0388942, 0.0390177, 0.0391916, 0.0396272, 0.0401833, 0.0407224, 0.0413701, 0.0421317", \
                    "0.0386943, 0.0388141, 0.0390027, 0.0393292, 0.03972, 0.0402444, 0.0408789, 0.0416325", \
                    "0.0385916, 0.0386431, 0.0388188, 0.0391221, 0.0394789, 0.0398604, 0.0403045, 0.0409309", \
                    "0.0387284, 0.0387997, 0.0388727, 0.0390727, 0.0393328, 0.0396343, 0.0400277, 0.0405533", \
                    "0.0390906, 0.0390691, 0.0390679, 0.0391787, 0.0393718, 0.0395829, 0.0398781, 0.0403198", \
                    "0.0398577, 0.0397755, 0.0397291, 0.0397132, 0.0397442, 0.0398322, 0.0400045, 0.0403021", \
                    "0.0412105, 0.0410682, 0.0409103, 0.0407463, 0.0406371, 0.0405942, 0.0405965, 0.0406989");
                }
            }
        }
    }
    cell ("swb_dice_1") {
        area : 42.5408;
        cell_leakage_power : 0.0960103;
        leakage_power () {
            value : 0.0949653;
            when : "!CKP&!D&!Q";
        }
        leakage_power () {
            value : 0.093155;
            when : "!CKP&!D&Q";
        }
        leakage_power () {
            value : 0.0993874;
            when : "!CKP&D&!Q";
        }
        leakage_power () {
            value : 0.0965333;
            when : "!CKP&D&Q";
        }
        leakage_power () {
            value : 0.0949654;
            when : "CKP&!D&!Q";
        }
        leakage_power () {
            value : 0.0937426;
            when : "CKP&!D&Q";
        }
        leakage_power () {
            value : 0.0988002;
            when : "CKP&D&!Q";
        }
        leakage_power () {
            value : 0.0965333;
            when : "CKP&D&Q";
        }
        ff ("IQ", "IQN") {
            clocked_on : "CKP";
            next_state : "D";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("CKN") {
            direction : "input";
            capacitance : 0.00949322;
            rise_capacitance : 0.00943925;
            fall_capacitance : 0.00954719;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CKP") {
            direction : "input";
            clock : "true";
            capacitance : 0.00956847;
            rise_capacitance : 0.00956362;
            fall_capacitance : 0.00957331;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_input") {
                    values( \
                    "0.000240828, 0.000234155, 0.000232757, 0.00022501, 0.000224224, 0.000221753, 0.000219595, 0.000216701, 0.000210248, 0.0002019");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.00143942, 0.00145039, 0.00143268, 0.00143427, 0.00143429, 0.00142855, 0.00142373, 0.00141718, 0.00140386, 0.00140084");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00515219;
            rise_capacitance : 0.00514832;
            fall_capacitance : 0.00515605;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "CKP";
                rise_power ("energy_input") {
                    values( \
                    "-0.00101616, -0.00108614, -0.00117542, -0.00129395, -0.00147487, -0.00157627, -0.00160623, -0.00159845, -0.00153721, -0.00139954");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.010702, 0.0105635, 0.0103775, 0.0102361, 0.0101415, 0.0100988, 0.010095, 0.010109, 0.010168, 0.0102812");
                }
            }
            internal_power () {
                when : "!CKP";
                rise_power ("energy_input") {
                    values( \
                    "0.0382624, 0.0382414, 0.0382032, 0.038059, 0.0377851, 0.0372387, 0.0369557, 0.036681, 0.0363755, 0.036186");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.048211, 0.04813, 0.0479796, 0.0477919, 0.0475622, 0.0473054, 0.0471537, 0.0469746, 0.0467436, 0.0465807");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "setup_rising";
                rise_constraint ("constraint") {
                    values( \
                    "0.593719, 0.770947, 1.00566", \
                    "0.531592, 0.701822, 0.921876", \
                    "0.767479, 0.927084, 1.12793");
                }
                fall_constraint ("constraint") {
                    values( \
                    "0.700946, 0.943506, 1.40705", \
                    "0.734766, 0.977537, 1.44271", \
                    "1.15122, 1.39584, 1.83887");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "hold_rising";
                rise_constraint ("constraint") {
                    values( \
                    "-0.158855, -0.328418, -0.538118", \
                    "-0.317285, -0.479817, -0.656251", \
                    "-0.520474, -0.677084, -0.847656");
                }
                fall_constraint ("constraint") {
                    values( \
                    "-0.345509, -0.587256, -1.02331", \
                    "-0.56499, -0.805663, -1.24479", \
                    "-0.957144, -1.20313, -1.62695");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.016893;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CKP";
                timing_type : "rising_edge";
                cell_rise ("delay_core") {
                    values( \
                    "0.352212, 0.39015, 0.462144, 0.530977, 0.662708, 0.852704, 1.10208, 1.5977", \
                    "0.356244, 0.394197, 0.466237, 0.535095, 0.666857, 0.856859, 1.10622, 1.60181", \
                    "0.364019, 0.402028, 0.474102, 0.542999, 0.674802, 0.864829, 1.11419, 1.60975", \
                    "0.379526, 0.417446, 0.489484, 0.558393, 0.690257, 0.880386, 1.12985, 1.62548", \
                    "0.411448, 0.449095, 0.520769, 0.589491, 0.721316, 0.911651, 1.1614, 1.65743", \
                    "0.474314, 0.511551, 0.582714, 0.651182, 0.782936, 0.973584, 1.22388, 1.72076", \
                    "0.522439, 0.559558, 0.630538, 0.698891, 0.830566, 1.02128, 1.27179, 1.76909", \
                    "0.584678, 0.621835, 0.692701, 0.760927, 0.892467, 1.08315, 1.33377, 1.83144", \
                    "0.681883, 0.719441, 0.790762, 0.859284, 0.990886, 1.18144, 1.43206, 1.93001", \
                    "0.790006, 0.828228, 0.900215, 0.968958, 1.10097, 1.29202, 1.54267, 2.04068");
                }
                rise_transition ("delay_core") {
                    values( \
                    "0.164211, 0.205997, 0.2889, 0.37012, 0.530891, 0.772954, 1.09809, 1.75397", \
                    "0.164241, 0.206052, 0.288857, 0.370126, 0.530867, 0.772966, 1.09808, 1.75391", \
                    "0.16427, 0.206064, 0.288893, 0.370133, 0.530867, 0.772948, 1.09809, 1.75398", \
                    "0.164298, 0.2061, 0.288963, 0.370166, 0.530882, 0.772925, 1.09807, 1.75395", \
                    "0.16438, 0.206236, 0.289038, 0.370264, 0.530937, 0.772969, 1.09808, 1.75398", \
                    "0.16463, 0.206485, 0.289311, 0.370481, 0.531122, 0.773033, 1.09808, 1.75399", \
                    "0.164996, 0.206753, 0.289493, 0.370622, 0.53121, 0.773063, 1.09807, 1.75395", \
                    "0.166649, 0.208073, 0.290169, 0.371058, 0.531371, 0.773152, 1.0981, 1.75392", \
                    "0.170019, 0.21112, 0.293067, 0.373411, 0.532862, 0.773862, 1.09824, 1.75391", \
                    "0.175604, 0.216127, 0.296957, 0.376723, 0.535615, 0.775827, 1.09957, 1.75427");
                }
                cell_fall ("delay_core") {
                    values( \
                    "0.474244, 0.505386, 0.557624, 0.599317, 0.664661, 0.74222, 0.829163, 0.979433", \
                    "0.478913, 0.510076, 0.562339, 0.603997, 0.669297, 0.746839, 0.833792, 0.984067", \
                    "0.48743, 0.518606, 0.570835, 0.612477, 0.677767, 0.755274, 0.842211, 0.992513", \
                    "0.503384, 0.534552, 0.58677, 0.628399, 0.693649, 0.771167, 0.85809, 1.00843", \
                    "0.536525, 0.567657, 0.619866, 0.661505, 0.726799, 0.804348, 0.89132, 1.04173", \
                    "0.613232, 0.644216, 0.696405, 0.738201, 0.803738, 0.881514, 0.968618, 1.11924", \
                    "0.681347, 0.712252, 0.76444, 0.806331, 0.872046, 0.94999, 1.03722, 1.18798", \
                    "0.781958, 0.812814, 0.865002, 0.906961, 0.972774, 1.05087, 1.13825, 1.28917", \
                    "0.965053, 0.99592, 1.04807, 1.08992, 1.15573, 1.2339, 1.32141, 1.4725", \
                    "1.2005, 1.23332, 1.28697, 1.32913, 1.39515, 1.47349, 1.56117, 1.71249");
                }
                fall_transition ("delay_core") {
                    values( \
                    "0.1461, 0.165954, 0.195238, 0.217986, 0.256213, 0.308304, 0.378952, 0.525077", \
                    "0.14622, 0.166073, 0.195339, 0.218084, 0.256141, 0.308341, 0.378904, 0.525072", \
                    "0.146376, 0.166172, 0.19538, 0.218052, 0.256116, 0.308259, 0.3789, 0.525056", \
                    "0.146557, 0.1663, 0.19547, 0.218085, 0.25617, 0.3082, 0.378882, 0.525038", \
                    "0.146712, 0.166541, 0.195742, 0.218392, 0.256292, 0.308378, 0.37893, 0.525014", \
                    "0.147015, 0.16698, 0.196392, 0.219034, 0.256993, 0.308699, 0.379142, 0.525075", \
                    "0.14734, 0.167412, 0.196931, 0.219575, 0.257442, 0.308964, 0.379262, 0.525091", \
                    "0.148024, 0.168151, 0.197681, 0.220287, 0.257866, 0.309258, 0.379281, 0.525098", \
                    "0.149595, 0.169565, 0.198731, 0.221119, 0.258228, 0.309401, 0.379367, 0.525043", \
                    "0.164462, 0.182091, 0.207494, 0.227319, 0.261484, 0.310922, 0.380358, 0.525594");
                }
            }
            internal_power () {
                related_pin : "CKP";
                rise_power ("energy_core") {
                    values( \
                    "0.0310793, 0.0311445, 0.0312433, 0.031314, 0.0313985, 0.0311403, 0.027336, -0.0024875", \
                    "0.031113, 0.0311786, 0.0312787, 0.03135, 0.0314352, 0.0311802, 0.0273927, -0.00244064", \
                    "0.0311, 0.0311669, 0.0312672, 0.0313396, 0.031426, 0.0311772, 0.0274235, -0.00242357", \
                    "0.0310916, 0.0311564, 0.0312562, 0.0313284, 0.0314171, 0.0311836, 0.027506, -0.00235073", \
                    "0.0309883, 0.0310477, 0.0311393, 0.0312073, 0.0312954, 0.0310888, 0.0275619, -0.00228337", \
                    "0.0307213, 0.0307726, 0.0308535, 0.030916, 0.0310036, 0.0308461, 0.0276225, -0.00202562", \
                    "0.030565, 0.0306135, 0.0306901, 0.03075, 0.0308365, 0.0307132, 0.0277464, -0.00150869", \
                    "0.0304192, 0.0304646, 0.0305369, 0.0305938, 0.0306779, 0.0305995, 0.0280327, -0.000189949", \
                    "0.030297, 0.0303387, 0.0304048, 0.0304571, 0.0305373, 0.0305248, 0.0286938, 0.00351107", \
                    "0.0302468, 0.0302841, 0.0303443, 0.0303923, 0.030468, 0.0305083, 0.0294732, 0.00958353");
                }
                fall_power ("energy_core") {
                    values( \
                    "0.0327404, 0.0328025, 0.032893, 0.032957, 0.0330359, 0.0330981, 0.0331402, 0.0331731", \
                    "0.0327556, 0.0328169, 0.0329089, 0.0329721, 0.0330503, 0.0331126, 0.0331544, 0.0331876", \
                    "0.0326965, 0.032756, 0.0328476, 0.0329098, 0.0329875, 0.0330489, 0.0330902, 0.0331237", \
                    "0.0326399, 0.0327001, 0.0327909, 0.0328539, 0.0329324, 0.0329946, 0.0330371, 0.0330722", \
                    "0.0325294, 0.0325872, 0.032675, 0.0327362, 0.0328152, 0.0328795, 0.0329241, 0.0329643", \
                    "0.0323778, 0.0324283, 0.0325094, 0.0325695, 0.0326501, 0.0327199, 0.0327714, 0.0328201", \
                    "0.0323029, 0.0323488, 0.0324232, 0.0324807, 0.0325621, 0.0326364, 0.0326929, 0.0327484", \
                    "0.0322569, 0.0322973, 0.0323654, 0.0324206, 0.0325018, 0.03258, 0.0326425, 0.0327064", \
                    "0.0323166, 0.0323507, 0.0324104, 0.0324604, 0.0325384, 0.0326189, 0.0326877, 0.0327629", \
                    "0.0325855, 0.0326131, 0.0326627, 0.0327067, 0.0327782, 0.0328565, 0.0329277, 0.0330112");
                }
            }
        }
    }
}
