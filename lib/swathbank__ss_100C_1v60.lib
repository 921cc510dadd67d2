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
    lu_table_template ("pulse") {
        variable_1 : "related_pin_transition";
        index_1("0.02, 0.2, 0.5");
    }
    lu_table_template ("delay_bank") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.02, 0.2, 1");
        index_2("0.0005, 0.004, 0.02");
    }
    power_lut_template ("energy_bank") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.02, 0.2, 1");
        index_2("0.0005, 0.004, 0.02");
    }
    power_lut_template ("energy_bank_input") {
        variable_1 : "input_transition_time";
        index_1("0.02, 0.2, 1");
    }
    lu_table_template ("constraint_bank") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.02, 0.5");
        index_2("0.02, 0.5");
    }
    lu_table_template ("pulse_bank") {
        variable_1 : "related_pin_transition";
        index_1("0.02, 0.2");
    }
    cell ("swb_ckdrv_1") {
        area : 42.5408;
        cell_leakage_power : 0.118208;
        leakage_power () {
            value : 0.114534;
            when : "CLK";
        }
        leakage_power () {
            value : 0.121881;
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
            capacitance : 0.028133;
            rise_capacitance : 0.0281259;
            fall_capacitance : 0.0281401;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CKN") {
            direction : "output";
            function : "!CLK";
            max_capacitance : 0.0595;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                cell_rise ("delay_driver") {
                    values( \
                    "0.020383, 0.0223859, 0.0252684, 0.0307765, 0.0378703, 0.0465675, 0.0594677, 0.0808233", \
                    "0.024907, 0.0268707, 0.0297397, 0.0352867, 0.042457, 0.0512322, 0.064215, 0.0856521", \
                    "0.0346669, 0.0365375, 0.039316, 0.0447871, 0.0519535, 0.0607709, 0.0738272, 0.0953607", \
                    "0.0504728, 0.0534891, 0.0574968, 0.064279, 0.0716108, 0.0803654, 0.0934134, 0.114996", \
                    "0.0736419, 0.0783585, 0.0846006, 0.0950943, 0.106537, 0.118423, 0.13325, 0.15476", \
                    "0.107262, 0.114691, 0.124524, 0.141011, 0.158903, 0.177344, 0.200139, 0.2307", \
                    "0.128765, 0.138039, 0.150319, 0.170918, 0.193263, 0.216261, 0.244613, 0.282464", \
                    "0.155332, 0.166905, 0.182271, 0.208119, 0.236205, 0.265116, 0.300714, 0.348115", \
                    "0.196931, 0.212046, 0.23222, 0.266373, 0.303695, 0.342238, 0.389754, 0.452968", \
                    "0.244801, 0.263773, 0.289246, 0.332703, 0.380572, 0.4303, 0.491856, 0.573935");
                }
                rise_transition ("delay_driver") {
                    values( \
                    "0.013135, 0.0155197, 0.0191027, 0.0262641, 0.0358214, 0.0477582, 0.0656679, 0.0955125", \
                    "0.0131354, 0.0155145, 0.0191007, 0.0262677, 0.0358198, 0.0477605, 0.0656687, 0.095514", \
                    "0.0147533, 0.016621, 0.019669, 0.0262709, 0.0358211, 0.0477593, 0.0656684, 0.0955141", \
                    "0.0229181, 0.0248291, 0.0268764, 0.0315553, 0.038933, 0.0492119, 0.0658755, 0.0955135", \
                    "0.0359088, 0.0384959, 0.0419924, 0.048065, 0.0550233, 0.062305, 0.0751461, 0.0998347", \
                    "0.0582685, 0.0620924, 0.0671574, 0.0757512, 0.0853079, 0.0954882, 0.108615, 0.127371", \
                    "0.07401, 0.0787862, 0.0850632, 0.0955914, 0.1071, 0.119187, 0.134555, 0.156099", \
                    "0.0943994, 0.100505, 0.108511, 0.121751, 0.136009, 0.150746, 0.169202, 0.194623", \
                    "0.127649, 0.136044, 0.147021, 0.165093, 0.184316, 0.203843, 0.227817, 0.260098", \
                    "0.167001, 0.178044, 0.192588, 0.216671, 0.242274, 0.268089, 0.299356, 0.340621");
                }
                cell_fall ("delay_driver") {
                    values( \
                    "0.0211657, 0.023098, 0.0258972, 0.0312635, 0.0381501, 0.046557, 0.058985, 0.0795132", \
                    "0.0244965, 0.02644, 0.0292789, 0.0347526, 0.0417751, 0.0503107, 0.062868, 0.0835174", \
                    "0.032123, 0.034135, 0.0369184, 0.0423742, 0.049456, 0.0580956, 0.0707919, 0.0916039", \
                    "0.0433992, 0.0464481, 0.0505775, 0.0577163, 0.0657238, 0.0743776, 0.0871151, 0.108049", \
                    "0.058423, 0.0629514, 0.0690679, 0.0796118, 0.0914186, 0.103926, 0.119779, 0.141711", \
                    "0.0771005, 0.0839101, 0.0930795, 0.108829, 0.12639, 0.144934, 0.168347, 0.200448", \
                    "0.0870895, 0.0954365, 0.106667, 0.125928, 0.147366, 0.169937, 0.1984, 0.237333", \
                    "0.0972371, 0.107538, 0.1214, 0.145141, 0.171513, 0.19925, 0.234159, 0.281799", \
                    "0.108249, 0.121663, 0.13971, 0.170633, 0.204978, 0.241059, 0.286398, 0.34812", \
                    "0.114032, 0.130957, 0.153763, 0.192921, 0.236487, 0.282292, 0.339842, 0.418104");
                }
                fall_transition ("delay_driver") {
                    values( \
                    "0.0113208, 0.0134809, 0.0167204, 0.0232185, 0.0318999, 0.0427446, 0.0590178, 0.086147", \
                    "0.011321, 0.0134807, 0.016722, 0.023223, 0.0318969, 0.0427456, 0.05902, 0.0861461", \
                    "0.0131199, 0.0148251, 0.0175495, 0.0234368, 0.0318965, 0.0427463, 0.0590185, 0.0861473", \
                    "0.0202585, 0.022268, 0.0250041, 0.0296149, 0.0360695, 0.0451001, 0.0598138, 0.0861475", \
                    "0.0318841, 0.0347324, 0.0385564, 0.0451596, 0.0526265, 0.0607065, 0.0718456, 0.0932171", \
                    "0.0511261, 0.0553082, 0.0608648, 0.0702963, 0.0807816, 0.09194, 0.106247, 0.126428", \
                    "0.0647567, 0.069857, 0.0766031, 0.0879779, 0.10052, 0.113748, 0.130602, 0.154156", \
                    "0.082797, 0.0890929, 0.0973895, 0.111292, 0.12649, 0.142406, 0.162536, 0.190422", \
                    "0.113111, 0.121381, 0.132245, 0.150356, 0.170006, 0.190389, 0.215909, 0.25087", \
                    "0.150094, 0.160698, 0.174651, 0.197891, 0.222988, 0.248836, 0.280913, 0.324395");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_driver") {
                    values( \
                    "0.052971, 0.053357, 0.0538311, 0.0545403, 0.055219, 0.055843, 0.0565118, 0.0572222", \
                    "0.0524059, 0.0527668, 0.0532423, 0.0539989, 0.0547558, 0.0554646, 0.0562094, 0.0569926", \
                    "0.0518959, 0.0522048, 0.052628, 0.0533538, 0.0541343, 0.0548862, 0.0556998, 0.0565782", \
                    "0.0514923, 0.0517442, 0.0520983, 0.0527269, 0.0534275, 0.054147, 0.0549678, 0.055899", \
                    "0.0512176, 0.0514075, 0.0516812, 0.0521689, 0.0527294, 0.0533206, 0.054027, 0.054899", \
                    "0.0510579, 0.051176, 0.0513442, 0.0516668, 0.0520541, 0.0524782, 0.0530262, 0.0537566", \
                    "0.0512085, 0.0512845, 0.0513976, 0.0516282, 0.0519289, 0.0522661, 0.0527213, 0.0533453", \
                    "0.0516603, 0.0516794, 0.0517286, 0.0518566, 0.0520453, 0.0522741, 0.0526157, 0.0531205", \
                    "0.0527996, 0.0527493, 0.0527062, 0.0526871, 0.0527238, 0.0528061, 0.0529709, 0.0532821", \
                    "0.054717, 0.0545867, 0.0544382, 0.0542544, 0.0541244, 0.0540428, 0.0540156, 0.0541092");
                }
                fall_power ("energy_driver") {
                    values( \
                    "0.0187249, 0.0190772, 0.0195142, 0.0201594, 0.0207424, 0.0212343, 0.0217085, 0.0221678", \
                    "0.0177458, 0.0181163, 0.0185945, 0.0193425, 0.0200512, 0.0206577, 0.0212501, 0.0218158", \
                    "0.016691, 0.0170411, 0.017516, 0.018265, 0.0190464, 0.0197535, 0.0204798, 0.0211862", \
                    "0.0158033, 0.0160465, 0.0164455, 0.0171049, 0.0178246, 0.0185311, 0.0193107, 0.0201622", \
                    "0.0150992, 0.0152866, 0.0155535, 0.0160307, 0.0165811, 0.017162, 0.0178679, 0.0187302", \
                    "0.0148349, 0.0149379, 0.0150876, 0.0153755, 0.015726, 0.0161226, 0.0166354, 0.0173358", \
                    "0.014993, 0.0150545, 0.0151486, 0.0153419, 0.0155985, 0.0158891, 0.0162889, 0.0168662", \
                    "0.0154441, 0.0154609, 0.0154963, 0.0155905, 0.0157361, 0.0159183, 0.0161896, 0.0166109", \
                    "0.0166337, 0.0165871, 0.016538, 0.0164897, 0.0164828, 0.0165158, 0.0166115, 0.0168197", \
                    "0.0186448, 0.0185247, 0.0183795, 0.0181741, 0.0180017, 0.0178712, 0.0177771, 0.0177485");
                }
            }
        }
        pin ("CKP") {
            direction : "output";
            function : "CLK";
            max_capacitance : 0.0599;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                cell_rise ("delay_driver") {
                    values( \
                    "0.117066, 0.120261, 0.124622, 0.132313, 0.141268, 0.15125, 0.164812, 0.185493", \
                    "0.120973, 0.124171, 0.128532, 0.136223, 0.145179, 0.155163, 0.168729, 0.189416", \
                    "0.128939, 0.132135, 0.136494, 0.144183, 0.153134, 0.163114, 0.176681, 0.197372", \
                    "0.145289, 0.14848, 0.152835, 0.160509, 0.16944, 0.179402, 0.192953, 0.21364", \
                    "0.178904, 0.182076, 0.186412, 0.194045, 0.202938, 0.21287, 0.2264, 0.247083", \
                    "0.24129, 0.244739, 0.24939, 0.257511, 0.266776, 0.276989, 0.290759, 0.311627", \
                    "0.281458, 0.285284, 0.290404, 0.299206, 0.309118, 0.319923, 0.334331, 0.355837", \
                    "0.329723, 0.334068, 0.339846, 0.349616, 0.360524, 0.372153, 0.387411, 0.409798", \
                    "0.401271, 0.406482, 0.413386, 0.424999, 0.437668, 0.450872, 0.467744, 0.491789", \
                    "0.476485, 0.48266, 0.490842, 0.504574, 0.519444, 0.534762, 0.553913, 0.580335");
                }
                rise_transition ("delay_driver") {
                    values( \
                    "0.0278034, 0.0300485, 0.0332713, 0.0394207, 0.0472855, 0.0568632, 0.0710982, 0.0949215", \
                    "0.0278128, 0.0300391, 0.033265, 0.0394188, 0.0472818, 0.0568642, 0.0710934, 0.094917", \
                    "0.0278045, 0.0300459, 0.0332691, 0.0394222, 0.0472884, 0.0568684, 0.0710979, 0.0949202", \
                    "0.0278058, 0.0300496, 0.033276, 0.0394367, 0.0473113, 0.0568978, 0.0711264, 0.094942", \
                    "0.0278985, 0.0301514, 0.0333938, 0.0395683, 0.0474499, 0.057032, 0.0712431, 0.0950242", \
                    "0.0321639, 0.0342361, 0.0372392, 0.0430031, 0.050404, 0.0594937, 0.0731621, 0.0963248", \
                    "0.0368307, 0.0388877, 0.0418503, 0.0474771, 0.0547028, 0.0635884, 0.0768982, 0.0994525", \
                    "0.0431341, 0.0452504, 0.0482195, 0.0537568, 0.0607579, 0.0693351, 0.0821952, 0.104044", \
                    "0.053577, 0.0559112, 0.0590992, 0.0647926, 0.071688, 0.0798925, 0.092039, 0.112681", \
                    "0.0658753, 0.0685377, 0.072129, 0.0783616, 0.0855664, 0.0937225, 0.105341, 0.124727");
                }
                cell_fall ("delay_driver") {
                    values( \
                    "0.130346, 0.133601, 0.138113, 0.146234, 0.155878, 0.166791, 0.181771, 0.204783", \
                    "0.135169, 0.138422, 0.142936, 0.151057, 0.160704, 0.17162, 0.186605, 0.209622", \
                    "0.144879, 0.148131, 0.152643, 0.160762, 0.170405, 0.181319, 0.196304, 0.219326", \
                    "0.164518, 0.167767, 0.172273, 0.180378, 0.190002, 0.200894, 0.21586, 0.238872", \
                    "0.204209, 0.207445, 0.211928, 0.219986, 0.229556, 0.240392, 0.255303, 0.278281", \
                    "0.283007, 0.286248, 0.29073, 0.298772, 0.308316, 0.319129, 0.334022, 0.356998", \
                    "0.340467, 0.343963, 0.34875, 0.357234, 0.367208, 0.378328, 0.3935, 0.416681", \
                    "0.413525, 0.417372, 0.422621, 0.431798, 0.44238, 0.45399, 0.469806, 0.493797", \
                    "0.529684, 0.534226, 0.540327, 0.550889, 0.562771, 0.575522, 0.59248, 0.61769", \
                    "0.662964, 0.668307, 0.675475, 0.687814, 0.701544, 0.716015, 0.734684, 0.761713");
                }
                fall_transition ("delay_driver") {
                    values( \
                    "0.0266334, 0.0290436, 0.0324861, 0.0390277, 0.0473752, 0.0575662, 0.0727192, 0.0981086", \
                    "0.0266332, 0.0290364, 0.0324875, 0.0390257, 0.0473754, 0.057565, 0.0727181, 0.0981054", \
                    "0.0266333, 0.0290383, 0.0324881, 0.0390264, 0.0473778, 0.0575689, 0.0727219, 0.0981074", \
                    "0.0266301, 0.029046, 0.0324923, 0.0390353, 0.0473932, 0.0575914, 0.0727458, 0.0981283", \
                    "0.0266532, 0.0290761, 0.0325329, 0.0390947, 0.0474724, 0.0576837, 0.072839, 0.0982031", \
                    "0.0277007, 0.0300494, 0.0334345, 0.0398946, 0.0481746, 0.0582876, 0.0733305, 0.0985548", \
                    "0.0312604, 0.0335746, 0.036878, 0.0431414, 0.0511289, 0.0608831, 0.0754465, 0.100056", \
                    "0.0363548, 0.0386968, 0.0419853, 0.0481226, 0.0559278, 0.0654935, 0.0797873, 0.103939", \
                    "0.0453613, 0.0479, 0.0513486, 0.0575133, 0.0650598, 0.0741618, 0.0877265, 0.110803", \
                    "0.0563652, 0.0592385, 0.0630839, 0.0697092, 0.0773877, 0.0862172, 0.0990116, 0.120735");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_driver") {
                    values( \
                    "0.0187249, 0.0190772, 0.0195142, 0.0201594, 0.0207424, 0.0212343, 0.0217085, 0.0221678", \
                    "0.0177458, 0.0181163, 0.0185945, 0.0193425, 0.0200512, 0.0206577, 0.0212501, 0.0218158", \
                    "0.016691, 0.0170411, 0.017516, 0.018265, 0.0190464, 0.0197535, 0.0204798, 0.0211862", \
                    "0.0158033, 0.0160465, 0.0164455, 0.0171049, 0.0178246, 0.0185311, 0.0193107, 0.0201622", \
                    "0.0150992, 0.0152866, 0.0155535, 0.0160307, 0.0165811, 0.017162, 0.0178679, 0.0187302", \
                    "0.0148349, 0.0149379, 0.0150876, 0.0153755, 0.015726, 0.0161226, 0.0166354, 0.0173358", \
                    "0.014993, 0.0150545, 0.0151486, 0.0153419, 0.0155985, 0.0158891, 0.0162889, 0.0168662", \
                    "0.0154441, 0.0154609, 0.0154963, 0.0155905, 0.0157361, 0.0159183, 0.0161896, 0.0166109", \
                    "0.0166337, 0.0165871, 0.016538, 0.0164897, 0.0164828, 0.0165158, 0.0166115, 0.0168197", \
                    "0.0186448, 0.0185247, 0.0183795, 0.0181741, 0.0180017, 0.0178712, 0.0177771, 0.0177485");
                }
                fall_power ("energy_driver") {
                    values( \
                    "0.052971, 0.053357, 0.0538311, 0.0545403, 0.055219, 0.055843, 0.0565118, 0.0572222", \
                    "0.0524059, 0.0527668, 0.0532423, 0.0539989, 0.0547558, 0.0554646, 0.0562094, 0.0569926", \
                    "0.0518959, 0.0522048, 0.052628, 0.0533538, 0.0541343, 0.0548862, 0.0556998, 0.0565782", \
                    "0.0514923, 0.0517442, 0.0520983, 0.0527269, 0.0534275, 0.054147, 0.0549678, 0.055899", \
                    "0.0512176, 0.0514075, 0.0516812, 0.0521689, 0.0527294, 0.0533206, 0.054027, 0.054899", \
                    "0.0510579, 0.051176, 0.0513442, 0.0516668, 0.0520541, 0.0524782, 0.0530262, 0.0537566", \
                    "0.0512085, 0.0512845, 0.0513976, 0.0516282, 0.0519289, 0.0522661, 0.0527213, 0.0533453", \
                    "0.0516603, 0.0516794, 0.0517286, 0.0518566, 0.0520453, 0.0522741, 0.0526157, 0.0531205", \
                    "0.0527996, 0.0527493, 0.0527062, 0.0526871, 0.0527238, 0.0528061, 0.0529709, 0.0532821", \
                    "0.054717, 0.0545867, 0.0544382, 0.0542544, 0.0541244, 0.0540428, 0.0540156, 0.0541092");
                }
            }
        }
    }
    cell ("swb_dice_1") {
        area : 46.2944;
        cell_leakage_power : 0.111903;
        leakage_power () {
            value : 0.116456;
            when : "!CKP&!D&!Q";
        }
        leakage_power () {
            value : 0.123166;
            when : "!CKP&!D&Q";
        }
        leakage_power () {
            value : 0.11094;
            when : "!CKP&D&!Q";
        }
        leakage_power () {
            value : 0.0970498;
            when : "!CKP&D&Q";
        }
        leakage_power () {
            value : 0.116456;
            when : "CKP&!D&!Q";
        }
        leakage_power () {
            value : 0.114085;
            when : "CKP&!D&Q";
        }
        leakage_power () {
            value : 0.12002;
            when : "CKP&D&!Q";
        }
        leakage_power () {
            value : 0.0970499;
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
            capacitance : 0.0102913;
            rise_capacitance : 0.0102369;
            fall_capacitance : 0.0103457;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CKP") {
            direction : "input";
            clock : "true";
            capacitance : 0.010406;
            rise_capacitance : 0.0104019;
            fall_capacitance : 0.0104101;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_input") {
                    values( \
                    "0.000269197, 0.000262926, 0.000253092, 0.00025234, 0.000250637, 0.000247924, 0.000245165, 0.000241571, 0.000235468, 0.000227688");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.00145314, 0.00143872, 0.00143859, 0.00143675, 0.00143378, 0.00142839, 0.00142332, 0.00141548, 0.00142535, 0.00143917");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("pulse") {
                    values( \
                    "0.313834, 0.468098, 0.774331");
                }
                fall_constraint ("pulse") {
                    values( \
                    "0.475796, 0.478514, 0.685708");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00629406;
            rise_capacitance : 0.00629594;
            fall_capacitance : 0.00629219;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "CKP";
                rise_power ("energy_input") {
                    values( \
                    "-0.000851401, -0.00104123, -0.00124406, -0.0014358, -0.00164955, -0.00173003, -0.00169481, -0.00158443, -0.00128301, -0.000769133");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.01388, 0.01359, 0.0133281, 0.0131417, 0.0130412, 0.0130509, 0.0131125, 0.0132367, 0.0135286, 0.0139989");
                }
            }
            internal_power () {
                when : "!CKP";
                rise_power ("energy_input") {
                    values( \
                    "0.0425456, 0.0425051, 0.0424141, 0.0421742, 0.0416854, 0.0410823, 0.0408105, 0.0405875, 0.0404427, 0.0405291");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.0567332, 0.0565509, 0.0563317, 0.056073, 0.0558142, 0.0555596, 0.05543, 0.0553179, 0.0552768, 0.0554129");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "setup_rising";
                rise_constraint ("constraint") {
                    values( \
                    "0.542092, 0.692322, 0.857349", \
                    "0.483582, 0.627522, 0.781902", \
                    "0.650593, 0.785808, 0.929688");
                }
                fall_constraint ("constraint") {
                    values( \
                    "0.623505, 0.855835, 1.2444", \
                    "0.587952, 0.81909, 1.20573", \
                    "0.912484, 1.14063, 1.51331");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "hold_rising";
                rise_constraint ("constraint") {
                    values( \
                    "-0.114177, -0.263013, -0.413513", \
                    "-0.245618, -0.377766, -0.498699", \
                    "-0.367199, -0.495443, -0.612671");
                }
                fall_constraint ("constraint") {
                    values( \
                    "-0.257146, -0.487061, -0.845771", \
                    "-0.451575, -0.679442, -1.03386", \
                    "-0.746528, -0.972657, -1.32874");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.0169116;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CKP";
                timing_type : "rising_edge";
                cell_rise ("delay_core") {
                    values( \
                    "0.286187, 0.322582, 0.39191, 0.45858, 0.587436, 0.775683, 1.02413, 1.51889", \
                    "0.290128, 0.32655, 0.395923, 0.462613, 0.591484, 0.779719, 1.02815, 1.52287", \
                    "0.297638, 0.334056, 0.40346, 0.470193, 0.599113, 0.787388, 1.03583, 1.53054", \
                    "0.312509, 0.348751, 0.418037, 0.484798, 0.613879, 0.802375, 1.051, 1.54588", \
                    "0.341719, 0.377567, 0.44653, 0.513311, 0.64275, 0.831818, 1.08101, 1.57652", \
                    "0.395128, 0.430691, 0.499375, 0.566102, 0.695767, 0.885399, 1.13527, 1.6317", \
                    "0.430947, 0.46645, 0.534987, 0.601621, 0.731265, 0.921036, 1.17118, 1.66806", \
                    "0.473972, 0.509615, 0.578492, 0.645109, 0.774673, 0.96448, 1.2148, 1.71211", \
                    "0.538005, 0.573755, 0.642576, 0.70938, 0.839397, 1.0294, 1.27981, 1.77749", \
                    "0.604047, 0.640144, 0.709251, 0.77614, 0.906111, 1.0963, 1.34728, 1.84516");
                }
                rise_transition ("delay_core") {
                    values( \
                    "0.155119, 0.196781, 0.279683, 0.361438, 0.523954, 0.768328, 1.09542, 1.75264", \
                    "0.155117, 0.196787, 0.27967, 0.361426, 0.523945, 0.768303, 1.09542, 1.75264", \
                    "0.15511, 0.196795, 0.279686, 0.361458, 0.524028, 0.768442, 1.09553, 1.75271", \
                    "0.155081, 0.196807, 0.279709, 0.361506, 0.524049, 0.76844, 1.09553, 1.75274", \
                    "0.155114, 0.196831, 0.279748, 0.361545, 0.524092, 0.768429, 1.09552, 1.75273", \
                    "0.155311, 0.19695, 0.279803, 0.361579, 0.524081, 0.768378, 1.09543, 1.75263", \
                    "0.156268, 0.197704, 0.280095, 0.361717, 0.524112, 0.768379, 1.09541, 1.75258", \
                    "0.157559, 0.19904, 0.281316, 0.362701, 0.524626, 0.768445, 1.09539, 1.75254", \
                    "0.1596, 0.200735, 0.282931, 0.36449, 0.526195, 0.769658, 1.09597, 1.75252", \
                    "0.163288, 0.203912, 0.285353, 0.366114, 0.527348, 0.771076, 1.09713, 1.75333");
                }
                cell_fall ("delay_core") {
                    values( \
                    "0.318712, 0.340832, 0.378703, 0.410482, 0.462847, 0.527751, 0.603314, 0.739723", \
                    "0.323284, 0.345407, 0.383299, 0.41507, 0.467427, 0.532323, 0.607881, 0.744298", \
                    "0.331515, 0.353645, 0.391557, 0.423322, 0.475674, 0.540555, 0.616107, 0.752537", \
                    "0.347565, 0.369714, 0.407648, 0.439434, 0.491779, 0.55667, 0.632231, 0.768699", \
                    "0.382552, 0.404699, 0.442716, 0.474576, 0.527036, 0.59201, 0.667625, 0.80419", \
                    "0.462091, 0.484242, 0.522418, 0.554492, 0.607225, 0.672421, 0.748194, 0.884961", \
                    "0.52691, 0.549049, 0.587312, 0.619458, 0.672329, 0.737641, 0.813507, 0.950396", \
                    "0.617034, 0.63921, 0.677539, 0.709732, 0.762652, 0.828053, 0.904007, 1.04101", \
                    "0.770334, 0.794084, 0.834229, 0.867146, 0.920605, 0.986368, 1.06258, 1.19985", \
                    "0.947439, 0.974452, 1.01903, 1.05461, 1.1111, 1.17936, 1.25744, 1.39622");
                }
                fall_transition ("delay_core") {
                    values( \
                    "0.100069, 0.116321, 0.143303, 0.165848, 0.205244, 0.259611, 0.332039, 0.48255", \
                    "0.100195, 0.116427, 0.143355, 0.165901, 0.205253, 0.25961, 0.332028, 0.482542", \
                    "0.100331, 0.116582, 0.143475, 0.165967, 0.205241, 0.259573, 0.331996, 0.482525", \
                    "0.100547, 0.116779, 0.143611, 0.166064, 0.205296, 0.259554, 0.33197, 0.482501", \
                    "0.100887, 0.117168, 0.143987, 0.166358, 0.205452, 0.259596, 0.331974, 0.482472", \
                    "0.101587, 0.117901, 0.144647, 0.166939, 0.205822, 0.259742, 0.331986, 0.482416", \
                    "0.102048, 0.118387, 0.1451, 0.16727, 0.205959, 0.259729, 0.331913, 0.482353", \
                    "0.103109, 0.119307, 0.145798, 0.167737, 0.206151, 0.2597, 0.331835, 0.482272", \
                    "0.114152, 0.129325, 0.153555, 0.173785, 0.209818, 0.261589, 0.33291, 0.482808", \
                    "0.133383, 0.148526, 0.171433, 0.190071, 0.223235, 0.272089, 0.340959, 0.487872");
                }
            }
            internal_power () {
                related_pin : "CKP";
                rise_power ("energy_core") {
                    values( \
                    "0.0317945, 0.0318627, 0.0319569, 0.0320173, 0.0320832, 0.031879, 0.0286685, 0.00103828", \
                    "0.0318107, 0.0318798, 0.0319745, 0.0320351, 0.0321018, 0.0318997, 0.0287036, 0.00107123", \
                    "0.0318329, 0.0319022, 0.0319978, 0.0320598, 0.0321284, 0.0319322, 0.0287672, 0.00114174", \
                    "0.0317575, 0.0318234, 0.0319174, 0.0319802, 0.032053, 0.0318715, 0.0287762, 0.00117824", \
                    "0.0315101, 0.0315697, 0.0316584, 0.0317223, 0.0318038, 0.0316541, 0.0287046, 0.00120568", \
                    "0.0311793, 0.031234, 0.031318, 0.0313814, 0.0314692, 0.0313703, 0.0287336, 0.00174641", \
                    "0.0310196, 0.0310718, 0.0311524, 0.0312141, 0.0313024, 0.0312373, 0.0288815, 0.00268068", \
                    "0.0308809, 0.0309303, 0.0310071, 0.0310662, 0.0311532, 0.0311289, 0.0291828, 0.00455616", \
                    "0.0307792, 0.030825, 0.0308962, 0.0309502, 0.0310338, 0.0310615, 0.0297896, 0.00890926", \
                    "0.0307994, 0.0308417, 0.0309078, 0.0309576, 0.0310359, 0.0310998, 0.030468, 0.015102");
                }
                fall_power ("energy_core") {
                    values( \
                    "0.0340493, 0.0341117, 0.0341964, 0.0342491, 0.0343088, 0.0343531, 0.0343818, 0.0344079", \
                    "0.0340397, 0.0341013, 0.0341859, 0.0342374, 0.034297, 0.0343411, 0.03437, 0.0343961", \
                    "0.0340355, 0.034098, 0.0341818, 0.0342342, 0.034294, 0.0343388, 0.0343678, 0.0343954", \
                    "0.0339635, 0.0340249, 0.0341075, 0.0341607, 0.0342222, 0.0342687, 0.0342993, 0.0343292", \
                    "0.0338127, 0.0338712, 0.0339537, 0.0340074, 0.0340729, 0.0341248, 0.0341602, 0.0341957", \
                    "0.0335922, 0.0336449, 0.033725, 0.0337824, 0.033857, 0.0339205, 0.0339667, 0.0340141", \
                    "0.0335253, 0.0335739, 0.033651, 0.0337086, 0.0337874, 0.0338574, 0.0339101, 0.033965", \
                    "0.0335488, 0.033593, 0.0336653, 0.0337216, 0.033802, 0.0338773, 0.0339364, 0.033999", \
                    "0.0338024, 0.0338405, 0.033905, 0.0339574, 0.0340362, 0.0341149, 0.0341804, 0.0342523", \
                    "0.034314, 0.0343464, 0.034403, 0.0344495, 0.0345238, 0.0346029, 0.0346718, 0.0347505");
                }
            }
        }
    }
    cell ("swb_bank6") {
        area : 359.094;
        cell_leakage_power : 0.789595;
        leakage_power () {
            value : 0.820541;
            when : "!CLK&!D0&!D1&!D2&!D3&!D4&!D5&!Q0&!Q1&!Q2&!Q3&!Q4&!Q5";
        }
        leakage_power () {
            value : 0.860789;
            when : "!CLK&!D0&!D1&!D2&!D3&!D4&!D5&Q0&Q1&Q2&Q3&Q4&Q5";
        }
        leakage_power () {
            value : 0.787531;
            when : "!CLK&D0&D1&D2&D3&D4&D5&!Q0&!Q1&!Q2&!Q3&!Q4&!Q5";
        }
        leakage_power () {
            value : 0.704176;
            when : "!CLK&D0&D1&D2&D3&D4&D5&Q0&Q1&Q2&Q3&Q4&Q5";
        }
        leakage_power () {
            value : 0.813213;
            when : "CLK&!D0&!D1&!D2&!D3&!D4&!D5&!Q0&!Q1&!Q2&!Q3&!Q4&!Q5";
        }
        leakage_power () {
            value : 0.799027;
            when : "CLK&!D0&!D1&!D2&!D3&!D4&!D5&Q0&Q1&Q2&Q3&Q4&Q5";
        }
        leakage_power () {
            value : 0.834635;
            when : "CLK&D0&D1&D2&D3&D4&D5&!Q0&!Q1&!Q2&!Q3&!Q4&!Q5";
        }
        leakage_power () {
            value : 0.696846;
            when : "CLK&D0&D1&D2&D3&D4&D5&Q0&Q1&Q2&Q3&Q4&Q5";
        }
        ff_bank ("IQ", "IQN", 6) {
            clocked_on : "CLK";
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
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0285607;
            rise_capacitance : 0.0285473;
            fall_capacitance : 0.0285742;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_bank_input") {
                    values( \
                    "0.212124, 0.203208, 0.198584");
                }
                fall_power ("energy_bank_input") {
                    values( \
                    "0.285317, 0.279327, 0.274528");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("pulse_bank") {
                    values( \
                    "0.399608, 0.407551");
                }
                fall_constraint ("pulse_bank") {
                    values( \
                    "0.417772, 0.423176");
                }
            }
        }
        bundle ("D") {
            members ("D0", "D1", "D2", "D3", "D4", "D5");
            direction : "input";
            capacitance : 0.00623943;
            rise_capacitance : 0.00624075;
            fall_capacitance : 0.00623811;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "CLK";
                rise_power ("energy_bank_input") {
                    values( \
                    "-0.00234801, -0.00298076, -0.00256257");
                }
                fall_power ("energy_bank_input") {
                    values( \
                    "0.0148547, 0.0143149, 0.0148171");
                }
            }
            internal_power () {
                when : "!CLK";
                rise_power ("energy_bank_input") {
                    values( \
                    "0.0428329, 0.0418402, 0.0408812");
                }
                fall_power ("energy_bank_input") {
                    values( \
                    "0.0548897, 0.0540769, 0.0536388");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_bank") {
                    values( \
                    "0.305256, 0.447916", \
                    "0.125976, 0.265869");
                }
                fall_constraint ("constraint_bank") {
                    values( \
                    "0.299202, 0.5284", \
                    "0.102181, 0.333007");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_bank") {
                    values( \
                    "-0.0625649, -0.201562", \
                    "0.0342935, -0.101155");
                }
                fall_constraint ("constraint_bank") {
                    values( \
                    "-0.0993975, -0.326139", \
                    "0.0496906, -0.171875");
                }
            }
        }
        bundle ("Q") {
            members ("Q0", "Q1", "Q2", "Q3", "Q4", "Q5");
            direction : "output";
            function : "IQ";
            max_capacitance : 0.0168872;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_bank") {
                    values( \
                    "0.487143, 0.720433, 1.7184", \
                    "0.561351, 0.794708, 1.79258", \
                    "0.793555, 1.02732, 2.02466");
                }
                rise_transition ("delay_bank") {
                    values( \
                    "0.157859, 0.445112, 1.75475", \
                    "0.157857, 0.445112, 1.75474", \
                    "0.157863, 0.445093, 1.7548");
                }
                cell_fall ("delay_bank") {
                    values( \
                    "0.51213, 0.632155, 0.933913", \
                    "0.584722, 0.704756, 1.00657", \
                    "0.814021, 0.934311, 1.23649");
                }
                fall_transition ("delay_bank") {
                    values( \
                    "0.103256, 0.186233, 0.483284", \
                    "0.103206, 0.186222, 0.483303", \
                    "0.103657, 0.186438, 0.483308");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_bank") {
                    values( \
                    "0.0341399, 0.0343694, 0.0346109", \
                    "0.0342027, 0.0344325, 0.0346805", \
                    "0.0345307, 0.0347701, 0.0350266");
                }
                fall_power ("energy_bank") {
                    values( \
                    "0.0315276, 0.0318254, 0.0320333", \
                    "0.0313561, 0.0316505, 0.0318575", \
                    "0.0308688, 0.0311617, 0.0313865");
                }
            }
        }
    }
    cell ("swb_endcap_1") {
        area : 2.5024;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
    }
}
