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
        area : 48.7968;
        cell_leakage_power : 0.101776;
        leakage_power () {
            value : 0.100895;
            when : "!CKP&!D&!Q";
        }
        leakage_power () {
            value : 0.0991782;
            when : "!CKP&!D&Q";
        }
        leakage_power () {
            value : 0.104896;
            when : "!CKP&D&!Q";
        }
        leakage_power () {
            value : 0.102134;
            when : "!CKP&D&Q";
        }
        leakage_power () {
            value : 0.100895;
            when : "CKP&!D&!Q";
        }
        leakage_power () {
            value : 0.0995946;
            when : "CKP&!D&Q";
        }
        leakage_power () {
            value : 0.104478;
            when : "CKP&D&!Q";
        }
        leakage_power () {
            value : 0.102134;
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
            capacitance : 0.00776687;
            rise_capacitance : 0.00771194;
            fall_capacitance : 0.00782181;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CKP") {
            direction : "input";
            clock : "true";
            capacitance : 0.0105262;
            rise_capacitance : 0.0105222;
            fall_capacitance : 0.0105302;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_input") {
                    values( \
                    "-0.00400464, -0.00401993, -0.00400993, -0.00401889, -0.00401889, -0.00402154, -0.00402365, -0.00402651, -0.00403228, -0.00403989");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.00567307, 0.00566523, 0.00565811, 0.00564992, 0.00564973, 0.00564474, 0.00564123, 0.00563534, 0.0056223, 0.00560664");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00424162;
            rise_capacitance : 0.00423804;
            fall_capacitance : 0.00424521;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "CKP";
                rise_power ("energy_input") {
                    values( \
                    "7.35063e-05, -1.39408e-06, -0.000117105, -0.000237358, -0.000422051, -0.000547811, -0.000575865, -0.000583353, -0.000531803, -0.000406893");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.0110775, 0.0109323, 0.010729, 0.0105669, 0.0104557, 0.0103976, 0.0103893, 0.0103978, 0.0104495, 0.0105548");
                }
            }
            internal_power () {
                when : "!CKP";
                rise_power ("energy_input") {
                    values( \
                    "0.0386687, 0.0386246, 0.0385477, 0.0384001, 0.038151, 0.0376978, 0.0374404, 0.0371617, 0.0368428, 0.0366229");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.0536447, 0.0535284, 0.0533, 0.0529991, 0.052619, 0.0522189, 0.0520284, 0.0518204, 0.0515685, 0.0514023");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "setup_rising";
                rise_constraint ("constraint") {
                    values( \
                    "0.637404, 0.818262, 1.05859", \
                    "0.559424, 0.737629, 0.968751", \
                    "0.802766, 0.968751, 1.18262");
                }
                fall_constraint ("constraint") {
                    values( \
                    "0.792288, 1.03257, 1.50849", \
                    "0.779297, 1.02051, 1.49479", \
                    "1.20415, 1.44271, 1.90039");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "hold_rising";
                rise_constraint ("constraint") {
                    values( \
                    "-0.170769, -0.350684, -0.564582", \
                    "-0.3479, -0.519205, -0.713543", \
                    "-0.573404, -0.734376, -0.936523");
                }
                fall_constraint ("constraint") {
                    values( \
                    "-0.430893, -0.667969, -1.12475", \
                    "-0.612305, -0.848631, -1.30208", \
                    "-1.02772, -1.26042, -1.70215");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.0165355;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CKP";
                timing_type : "rising_edge";
                cell_rise ("delay_core") {
                    values( \
                    "0.4162, 0.455487, 0.530778, 0.602815, 0.737757, 0.928517, 1.17742, 1.67213", \
                    "0.420829, 0.460152, 0.535492, 0.607563, 0.742663, 0.933472, 1.18238, 1.67704", \
                    "0.429847, 0.469197, 0.544636, 0.616818, 0.752084, 0.943026, 1.19197, 1.68658", \
                    "0.447262, 0.486584, 0.562018, 0.634272, 0.769749, 0.960933, 1.2101, 1.70473", \
                    "0.481566, 0.520643, 0.595721, 0.667842, 0.803386, 0.994958, 1.24453, 1.7397", \
                    "0.547301, 0.585868, 0.660264, 0.73202, 0.867532, 1.05957, 1.30993, 1.80632", \
                    "0.598815, 0.637237, 0.711416, 0.783033, 0.918454, 1.1106, 1.36127, 1.85832", \
                    "0.668368, 0.706703, 0.780692, 0.852133, 0.987379, 1.1795, 1.43035, 1.92793", \
                    "0.778911, 0.817651, 0.892496, 0.964008, 1.09908, 1.29105, 1.54192, 2.03991", \
                    "0.90366, 0.943173, 1.01863, 1.09076, 1.22663, 1.41918, 1.66995, 2.16806");
                }
                rise_transition ("delay_core") {
                    values( \
                    "0.204166, 0.247972, 0.332889, 0.41378, 0.571845, 0.809138, 1.12942, 1.78191", \
                    "0.204124, 0.247951, 0.332856, 0.413792, 0.57179, 0.809015, 1.12922, 1.78179", \
                    "0.204161, 0.247982, 0.332867, 0.413746, 0.571745, 0.809001, 1.12929, 1.78178", \
                    "0.204226, 0.247953, 0.332859, 0.413757, 0.57172, 0.809012, 1.1293, 1.78187", \
                    "0.204289, 0.248088, 0.333009, 0.413879, 0.571849, 0.809055, 1.1293, 1.78191", \
                    "0.204636, 0.24836, 0.333309, 0.4142, 0.572133, 0.809236, 1.12936, 1.78189", \
                    "0.204887, 0.248555, 0.333376, 0.414309, 0.572195, 0.80925, 1.12935, 1.78188", \
                    "0.206132, 0.249432, 0.333798, 0.414537, 0.572298, 0.80928, 1.12935, 1.78186", \
                    "0.21082, 0.253754, 0.337133, 0.417083, 0.573869, 0.809642, 1.12945, 1.78187", \
                    "0.21723, 0.259482, 0.342029, 0.421814, 0.577524, 0.812306, 1.13087, 1.78196");
                }
                cell_fall ("delay_core") {
                    values( \
                    "0.600303, 0.636306, 0.696879, 0.745795, 0.823818, 0.91374, 1.01018, 1.17103", \
                    "0.605254, 0.641255, 0.70184, 0.750755, 0.828774, 0.918721, 1.01519, 1.17607", \
                    "0.614453, 0.650406, 0.71096, 0.759909, 0.837987, 0.927962, 1.02445, 1.18539", \
                    "0.631563, 0.667414, 0.727919, 0.776869, 0.854988, 0.945027, 1.04158, 1.2026", \
                    "0.664773, 0.700519, 0.760935, 0.80992, 0.888148, 0.978296, 1.07492, 1.23612", \
                    "0.737677, 0.7732, 0.833521, 0.882617, 0.961061, 1.05146, 1.14829, 1.3098", \
                    "0.802871, 0.838232, 0.89848, 0.94762, 1.0262, 1.11676, 1.21376, 1.37546", \
                    "0.902023, 0.937182, 0.997218, 1.04631, 1.12495, 1.21568, 1.31284, 1.47477", \
                    "1.08786, 1.12262, 1.18203, 1.23076, 1.3092, 1.40004, 1.49737, 1.65953", \
                    "1.33618, 1.37054, 1.42898, 1.47695, 1.55473, 1.64537, 1.74266, 1.90488");
                }
                fall_transition ("delay_core") {
                    values( \
                    "0.187327, 0.208345, 0.241029, 0.266401, 0.305807, 0.357034, 0.424082, 0.562801", \
                    "0.187296, 0.208478, 0.241195, 0.266533, 0.30589, 0.357112, 0.424123, 0.562847", \
                    "0.187481, 0.208587, 0.241323, 0.266676, 0.305994, 0.357149, 0.424108, 0.562804", \
                    "0.187594, 0.208678, 0.241545, 0.266913, 0.306286, 0.357254, 0.424178, 0.562797", \
                    "0.187858, 0.209156, 0.242162, 0.267625, 0.306874, 0.357706, 0.4244, 0.562812", \
                    "0.188407, 0.210059, 0.243509, 0.269168, 0.308357, 0.358755, 0.424995, 0.563038", \
                    "0.188654, 0.210622, 0.244349, 0.27012, 0.30934, 0.359444, 0.425387, 0.563169", \
                    "0.188929, 0.211007, 0.244924, 0.27082, 0.31007, 0.360026, 0.425755, 0.563298", \
                    "0.188623, 0.210503, 0.244495, 0.270566, 0.310081, 0.360156, 0.426043, 0.563413", \
                    "0.189108, 0.209887, 0.243139, 0.269011, 0.308617, 0.359339, 0.425653, 0.563158");
                }
            }
            internal_power () {
                related_pin : "CKP";
                rise_power ("energy_core") {
                    values( \
                    "0.0418652, 0.0419209, 0.0420075, 0.0420686, 0.0421261, 0.0416637, 0.0368222, 0.00470314", \
                    "0.0418818, 0.0419382, 0.0420261, 0.0420882, 0.0421489, 0.041691, 0.036862, 0.00469963", \
                    "0.0418727, 0.0419295, 0.0420189, 0.0420834, 0.0421486, 0.0417003, 0.0368962, 0.00465399", \
                    "0.0418354, 0.0418916, 0.0419813, 0.0420473, 0.0421178, 0.0416891, 0.0369495, 0.00458074", \
                    "0.0416928, 0.0417443, 0.0418261, 0.041889, 0.0419615, 0.041571, 0.0369829, 0.00444647", \
                    "0.0412116, 0.0412525, 0.0413205, 0.0413755, 0.0414482, 0.0411282, 0.036882, 0.00427728", \
                    "0.0408329, 0.0408707, 0.0409343, 0.0409865, 0.0410592, 0.0407883, 0.036828, 0.00438573", \
                    "0.040455, 0.0404895, 0.0405481, 0.0405969, 0.0406682, 0.0404625, 0.0369513, 0.00517947", \
                    "0.0400359, 0.0400665, 0.0401187, 0.0401626, 0.040231, 0.040129, 0.037496, 0.00827772", \
                    "0.0397504, 0.0397773, 0.0398232, 0.0398626, 0.0399269, 0.0399162, 0.038313, 0.014242");
                }
                fall_power ("energy_core") {
                    values( \
                    "0.0432405, 0.0433136, 0.0434323, 0.043522, 0.0436394, 0.043736, 0.0437983, 0.0438213", \
                    "0.043281, 0.043353, 0.0434706, 0.0435586, 0.0436758, 0.0437716, 0.0438347, 0.0438589", \
                    "0.0432929, 0.0433627, 0.0434785, 0.043565, 0.0436842, 0.0437801, 0.0438439, 0.0438719", \
                    "0.043312, 0.0433796, 0.0434918, 0.0435773, 0.0436938, 0.0437917, 0.0438582, 0.0438913", \
                    "0.04334, 0.0434039, 0.0435095, 0.0435908, 0.0437042, 0.0438036, 0.0438733, 0.0439149", \
                    "0.0433235, 0.0433807, 0.0434757, 0.0435508, 0.0436588, 0.0437597, 0.0438356, 0.043892", \
                    "0.0432939, 0.0433459, 0.0434338, 0.0435043, 0.0436091, 0.0437104, 0.0437907, 0.0438574", \
                    "0.0432729, 0.043319, 0.0433984, 0.0434637, 0.0435633, 0.0436649, 0.0437493, 0.0438267", \
                    "0.0433442, 0.0433832, 0.0434518, 0.0435093, 0.0436013, 0.0436999, 0.0437873, 0.0438791", \
                    "0.0436155, 0.0436483, 0.0437066, 0.0437572, 0.0438401, 0.0439333, 0.0440208, 0.0441234");
                }
            }
        }
    }
}
