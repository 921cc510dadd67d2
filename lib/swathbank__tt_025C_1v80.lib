/* Written by swathbank/liberty/characterise.py from ngspice on the extracted netlists. */
library ("swathbank__tt_025C_1v80") {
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
    nom_temperature : 25;
    nom_voltage : 1.8;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1;
        temperature : 25;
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
        cell_leakage_power : 0.113317;
        leakage_power () {
            value : 0.115818;
            when : "CLK";
        }
        leakage_power () {
            value : 0.110816;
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
            capacitance : 0.0286806;
            rise_capacitance : 0.0287947;
            fall_capacitance : 0.0285665;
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
                    "0.0143616, 0.0158393, 0.0181468, 0.0220867, 0.0271287, 0.0335054, 0.0431285, 0.0586713", \
                    "0.0191897, 0.0205772, 0.0225308, 0.0266506, 0.0316031, 0.0381243, 0.0475223, 0.0630037", \
                    "0.0273894, 0.0291463, 0.0318286, 0.035857, 0.040961, 0.0472848, 0.0567304, 0.0723454", \
                    "0.0389216, 0.0415905, 0.0451992, 0.0515597, 0.0585558, 0.0658275, 0.0752813, 0.0907837", \
                    "0.0556201, 0.0598269, 0.0653548, 0.0747514, 0.085049, 0.0958032, 0.109329, 0.127833", \
                    "0.0805931, 0.0867688, 0.0949882, 0.109091, 0.124498, 0.140658, 0.160811, 0.188158", \
                    "0.0972851, 0.104648, 0.114562, 0.131565, 0.150389, 0.170075, 0.194634, 0.227969", \
                    "0.119023, 0.127794, 0.139672, 0.160117, 0.182946, 0.206959, 0.237153, 0.278103", \
                    "0.155605, 0.166431, 0.181171, 0.206669, 0.23547, 0.266086, 0.304869, 0.357826", \
                    "0.201332, 0.214337, 0.232015, 0.262956, 0.298081, 0.335776, 0.3839, 0.45021");
                }
                rise_transition ("delay_driver") {
                    values( \
                    "0.0104914, 0.0114589, 0.0148215, 0.0198577, 0.0265128, 0.0351654, 0.0477139, 0.0697165", \
                    "0.011168, 0.0127872, 0.0140396, 0.0198531, 0.0266457, 0.0351372, 0.0480246, 0.0696051", \
                    "0.0151273, 0.0154157, 0.0171449, 0.0216869, 0.0276751, 0.0349882, 0.0481021, 0.0697731", \
                    "0.0219563, 0.0244552, 0.0260799, 0.0299497, 0.0341929, 0.0407701, 0.0510531, 0.0705849", \
                    "0.0329137, 0.0357218, 0.0387178, 0.0443282, 0.05073, 0.0572667, 0.0659222, 0.0813729", \
                    "0.0505639, 0.0541538, 0.0592319, 0.0672753, 0.0763022, 0.0859138, 0.0981454, 0.115279", \
                    "0.0621664, 0.0667667, 0.0728655, 0.0831303, 0.0943671, 0.105926, 0.120472, 0.140387", \
                    "0.0773755, 0.0828633, 0.090442, 0.103272, 0.117347, 0.13172, 0.149525, 0.173721", \
                    "0.102849, 0.109975, 0.119515, 0.135991, 0.154352, 0.1734, 0.196978, 0.228532", \
                    "0.134981, 0.143323, 0.154917, 0.175193, 0.198148, 0.22244, 0.252734, 0.293319");
                }
                cell_fall ("delay_driver") {
                    values( \
                    "0.0139518, 0.0151898, 0.0173609, 0.0207382, 0.0253763, 0.0309011, 0.0391412, 0.0526485", \
                    "0.0173517, 0.0185921, 0.0204481, 0.0240443, 0.0287161, 0.0343899, 0.0426395, 0.0562973", \
                    "0.0225619, 0.0243922, 0.0265282, 0.0309757, 0.0358552, 0.0415393, 0.0499016, 0.0636291", \
                    "0.0281343, 0.0306933, 0.0341835, 0.0405478, 0.0476374, 0.0550205, 0.0646157, 0.0784983", \
                    "0.0336701, 0.0374743, 0.0428481, 0.0519566, 0.0621338, 0.0729229, 0.0866437, 0.105704", \
                    "0.0364681, 0.0420926, 0.0498019, 0.062964, 0.0778737, 0.0935558, 0.113578, 0.141202", \
                    "0.0352127, 0.0420239, 0.0512048, 0.0670142, 0.0848238, 0.103774, 0.127869, 0.161081", \
                    "0.0307415, 0.0388144, 0.0498214, 0.0688536, 0.0903403, 0.113201, 0.142323, 0.182482", \
                    "0.0174137, 0.027537, 0.04132, 0.0651513, 0.0921818, 0.121039, 0.15788, 0.208905", \
                    "-0.00620845, 0.00606993, 0.0227542, 0.0518572, 0.0849226, 0.120329, 0.165784, 0.228895");
                }
                fall_transition ("delay_driver") {
                    values( \
                    "0.00867025, 0.0098566, 0.0109886, 0.0161445, 0.0214086, 0.0281604, 0.0385445, 0.0557642", \
                    "0.00901767, 0.00981209, 0.0123277, 0.0153553, 0.0211179, 0.0280701, 0.0384392, 0.0560168", \
                    "0.0141669, 0.0145299, 0.0153608, 0.0176749, 0.0227988, 0.0291273, 0.0386205, 0.0560165", \
                    "0.0184664, 0.0207454, 0.0233754, 0.0272963, 0.0314815, 0.0359096, 0.0440856, 0.0585881", \
                    "0.0288968, 0.0305235, 0.034405, 0.0399386, 0.0464139, 0.053346, 0.0620373, 0.0742915", \
                    "0.0438467, 0.0477298, 0.0526676, 0.0609402, 0.0700956, 0.079886, 0.0925171, 0.109569", \
                    "0.0546674, 0.0591018, 0.0652441, 0.0754491, 0.0867667, 0.0984373, 0.113291, 0.133658", \
                    "0.0689163, 0.0745425, 0.0818333, 0.0942228, 0.107872, 0.122174, 0.140082, 0.16469", \
                    "0.0936965, 0.100396, 0.109635, 0.125319, 0.142662, 0.160989, 0.183992, 0.215348", \
                    "0.124801, 0.133067, 0.144184, 0.16338, 0.184871, 0.207594, 0.236327, 0.27556");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_driver") {
                    values( \
                    "0.0654806, 0.0660709, 0.0667409, 0.0675319, 0.0688175, 0.0696104, 0.0707383, 0.0718493", \
                    "0.0649718, 0.0653837, 0.0660331, 0.0669875, 0.0680118, 0.0691612, 0.0701467, 0.0713587", \
                    "0.0644348, 0.0647973, 0.0653024, 0.0659752, 0.0667274, 0.0678985, 0.0690053, 0.0702599", \
                    "0.0649382, 0.0651166, 0.0652506, 0.0656926, 0.0663774, 0.06703, 0.0680677, 0.0692447", \
                    "0.0648101, 0.064729, 0.0647988, 0.0652546, 0.0659752, 0.066434, 0.066974, 0.0679016", \
                    "0.0653007, 0.0654643, 0.0655823, 0.0656257, 0.0657843, 0.0660397, 0.0665504, 0.0672646", \
                    "0.0665747, 0.0665564, 0.0664349, 0.0662585, 0.0664207, 0.066562, 0.0668374, 0.0673486", \
                    "0.0685785, 0.0683258, 0.0680168, 0.0678423, 0.0677454, 0.0676608, 0.0677715, 0.0679938", \
                    "0.0727394, 0.072335, 0.0718934, 0.0714516, 0.0709782, 0.0706254, 0.0703518, 0.0701421", \
                    "0.0790802, 0.0785924, 0.0780018, 0.0770199, 0.0761982, 0.0754818, 0.0747852, 0.0740832");
                }
                fall_power ("energy_driver") {
                    values( \
                    "0.0217655, 0.022025, 0.0224899, 0.0236322, 0.0247006, 0.0252489, 0.0260286, 0.026746", \
                    "0.0207082, 0.0210452, 0.0218166, 0.0222378, 0.0235679, 0.0243983, 0.0251852, 0.0261129", \
                    "0.0203211, 0.0204594, 0.0207254, 0.0212121, 0.0219596, 0.0230929, 0.0239605, 0.0250279", \
                    "0.017813, 0.0181572, 0.0188938, 0.01982, 0.0207046, 0.0213568, 0.0223737, 0.0236012", \
                    "0.018032, 0.0180581, 0.0180188, 0.0183092, 0.0189745, 0.0196659, 0.0202785, 0.0213324", \
                    "0.0186933, 0.0187937, 0.0187985, 0.018786, 0.0188938, 0.0193687, 0.0197016, 0.0203874", \
                    "0.0196793, 0.0196014, 0.0194535, 0.0195238, 0.0196173, 0.0195537, 0.0198807, 0.0202632", \
                    "0.0215676, 0.0213406, 0.0211908, 0.0210235, 0.0206825, 0.0206388, 0.0206799, 0.0208203", \
                    "0.0257636, 0.02541, 0.0250451, 0.0243568, 0.0238476, 0.0234879, 0.0230379, 0.0227706", \
                    "0.0322627, 0.0317075, 0.0310705, 0.0300001, 0.0290895, 0.0282479, 0.0274271, 0.0265631");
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
                    "0.0759385, 0.0780075, 0.0809099, 0.0862209, 0.0922579, 0.0991356, 0.108534, 0.122962", \
                    "0.0793029, 0.0815723, 0.0845504, 0.0896896, 0.0958482, 0.102689, 0.112052, 0.126566", \
                    "0.0865915, 0.088894, 0.0918194, 0.0969683, 0.103104, 0.109949, 0.119308, 0.133803", \
                    "0.10164, 0.103862, 0.106708, 0.111935, 0.117975, 0.124829, 0.134183, 0.148633", \
                    "0.130191, 0.13255, 0.135562, 0.140864, 0.147002, 0.153913, 0.163349, 0.177812", \
                    "0.169587, 0.172297, 0.176021, 0.182378, 0.189534, 0.197159, 0.207298, 0.222465", \
                    "0.191643, 0.194718, 0.198976, 0.205999, 0.21385, 0.222181, 0.232942, 0.248675", \
                    "0.215518, 0.219096, 0.223879, 0.231961, 0.240733, 0.249925, 0.261673, 0.278302", \
                    "0.245622, 0.249809, 0.255365, 0.264822, 0.275174, 0.285936, 0.299418, 0.317949", \
                    "0.269596, 0.274412, 0.280771, 0.291717, 0.303787, 0.316299, 0.331836, 0.352943");
                }
                rise_transition ("delay_driver") {
                    values( \
                    "0.0206609, 0.0223755, 0.0236261, 0.0278438, 0.0334117, 0.039985, 0.0497953, 0.0671224", \
                    "0.0204894, 0.0210696, 0.0241807, 0.0280985, 0.0330286, 0.0397503, 0.0499798, 0.0670525", \
                    "0.0201973, 0.0212735, 0.0241949, 0.0282237, 0.0330971, 0.0398749, 0.0499278, 0.0671157", \
                    "0.0193497, 0.0219594, 0.0241157, 0.0283174, 0.0332149, 0.0400777, 0.0496901, 0.0672193", \
                    "0.0213093, 0.0232294, 0.0247726, 0.029528, 0.0344701, 0.0406891, 0.050445, 0.0676291", \
                    "0.0288307, 0.0295948, 0.0318342, 0.0354036, 0.0398416, 0.0462876, 0.0554093, 0.0711574", \
                    "0.0326069, 0.0336824, 0.0361274, 0.0403903, 0.0448238, 0.0507534, 0.0593539, 0.0746451", \
                    "0.0375533, 0.039597, 0.0414656, 0.0459805, 0.0509217, 0.0566992, 0.064921, 0.0795689", \
                    "0.0455632, 0.0474456, 0.0506569, 0.0553674, 0.0606848, 0.0669819, 0.0751725, 0.0885501", \
                    "0.0546311, 0.0572178, 0.0606602, 0.0660998, 0.0722989, 0.0790506, 0.0877094, 0.101126");
                }
                cell_fall ("delay_driver") {
                    values( \
                    "0.0890437, 0.0913863, 0.0946655, 0.100251, 0.106797, 0.114221, 0.124649, 0.140156", \
                    "0.0939297, 0.0961138, 0.0992666, 0.104949, 0.111594, 0.118949, 0.129063, 0.144515", \
                    "0.103116, 0.105403, 0.108739, 0.114208, 0.120848, 0.128265, 0.138362, 0.153788", \
                    "0.12181, 0.123997, 0.127037, 0.132731, 0.139268, 0.146648, 0.156751, 0.172161", \
                    "0.159005, 0.161158, 0.164193, 0.169835, 0.176316, 0.183663, 0.193727, 0.209113", \
                    "0.224532, 0.22728, 0.230703, 0.236784, 0.243758, 0.251529, 0.261965, 0.27768", \
                    "0.268115, 0.27107, 0.274824, 0.281612, 0.289182, 0.297331, 0.308221, 0.32443", \
                    "0.322681, 0.325818, 0.330256, 0.337696, 0.346089, 0.355059, 0.366678, 0.383635", \
                    "0.40849, 0.412391, 0.417435, 0.426254, 0.436051, 0.446378, 0.45953, 0.47798", \
                    "0.507211, 0.511571, 0.517525, 0.527735, 0.539084, 0.551026, 0.566117, 0.586813");
                }
                fall_transition ("delay_driver") {
                    values( \
                    "0.0205203, 0.0213571, 0.0235423, 0.0280128, 0.0329327, 0.0395438, 0.0487402, 0.0650531", \
                    "0.0198059, 0.0219333, 0.0234736, 0.027683, 0.0331001, 0.0394415, 0.0489041, 0.0650366", \
                    "0.0205599, 0.0216308, 0.0234558, 0.0273477, 0.032916, 0.0390179, 0.0490836, 0.0649763", \
                    "0.0190536, 0.0214951, 0.0238287, 0.0280486, 0.0329832, 0.0395926, 0.0486922, 0.0651102", \
                    "0.0191289, 0.0218024, 0.0239101, 0.0282036, 0.0331939, 0.0397687, 0.0488211, 0.0652288", \
                    "0.0243717, 0.0256498, 0.0283302, 0.0320083, 0.0369292, 0.0424691, 0.0521263, 0.0673133", \
                    "0.0276669, 0.0299824, 0.0315386, 0.0357223, 0.0406857, 0.0464332, 0.0553593, 0.0702585", \
                    "0.0327435, 0.0342335, 0.0370392, 0.0413725, 0.0461074, 0.0519453, 0.0603568, 0.0746551", \
                    "0.0403146, 0.0421428, 0.0451193, 0.050095, 0.0553585, 0.0612356, 0.0693189, 0.0830431", \
                    "0.0489406, 0.0511715, 0.0546314, 0.0600946, 0.0665268, 0.0729017, 0.0814367, 0.0943804");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_driver") {
                    values( \
                    "0.0217655, 0.022025, 0.0224899, 0.0236322, 0.0247006, 0.0252489, 0.0260286, 0.026746", \
                    "0.0207082, 0.0210452, 0.0218166, 0.0222378, 0.0235679, 0.0243983, 0.0251852, 0.0261129", \
                    "0.0203211, 0.0204594, 0.0207254, 0.0212121, 0.0219596, 0.0230929, 0.0239605, 0.0250279", \
                    "0.017813, 0.0181572, 0.0188938, 0.01982, 0.0207046, 0.0213568, 0.0223737, 0.0236012", \
                    "0.018032, 0.0180581, 0.0180188, 0.0183092, 0.0189745, 0.0196659, 0.0202785, 0.0213324", \
                    "0.0186933, 0.0187937, 0.0187985, 0.018786, 0.0188938, 0.0193687, 0.0197016, 0.0203874", \
                    "0.0196793, 0.0196014, 0.0194535, 0.0195238, 0.0196173, 0.0195537, 0.0198807, 0.0202632", \
                    "0.0215676, 0.0213406, 0.0211908, 0.0210235, 0.0206825, 0.0206388, 0.0206799, 0.0208203", \
                    "0.0257636, 0.02541, 0.0250451, 0.0243568, 0.0238476, 0.0234879, 0.0230379, 0.0227706", \
                    "0.0322627, 0.0317075, 0.0310705, 0.0300001, 0.0290895, 0.0282479, 0.0274271, 0.0265631");
                }
                fall_power ("energy_driver") {
                    values( \
                    "0.0654806, 0.0660709, 0.0667409, 0.0675319, 0.0688175, 0.0696104, 0.0707383, 0.0718493", \
                    "0.0649718, 0.0653837, 0.0660331, 0.0669875, 0.0680118, 0.0691612, 0.0701467, 0.0713587", \
                    "0.0644348, 0.0647973, 0.0653024, 0.0659752, 0.0667274, 0.0678985, 0.0690053, 0.0702599", \
                    "0.0649382, 0.0651166, 0.0652506, 0.0656926, 0.0663774, 0.06703, 0.0680677, 0.0692447", \
                    "0.0648101, 0.064729, 0.0647988, 0.0652546, 0.0659752, 0.066434, 0.066974, 0.0679016", \
                    "0.0653007, 0.0654643, 0.0655823, 0.0656257, 0.0657843, 0.0660397, 0.0665504, 0.0672646", \
                    "0.0665747, 0.0665564, 0.0664349, 0.0662585, 0.0664207, 0.066562, 0.0668374, 0.0673486", \
                    "0.0685785, 0.0683258, 0.0680168, 0.0678423, 0.0677454, 0.0676608, 0.0677715, 0.0679938", \
                    "0.0727394, 0.072335, 0.0718934, 0.0714516, 0.0709782, 0.0706254, 0.0703518, 0.0701421", \
                    "0.0790802, 0.0785924, 0.0780018, 0.0770199, 0.0761982, 0.0754818, 0.0747852, 0.0740832");
                }
            }
        }
    }
    cell ("swb_dice_1") {
        area : 46.2944;
        cell_leakage_power : 0.103061;
        leakage_power () {
            value : 0.0991449;
            when : "!CKP&!D&!Q";
        }
        leakage_power () {
            value : 0.0922763;
            when : "!CKP&!D&Q";
        }
        leakage_power () {
            value : 0.114274;
            when : "!CKP&D&!Q";
        }
        leakage_power () {
            value : 0.106548;
            when : "!CKP&D&Q";
        }
        leakage_power () {
            value : 0.0991451;
            when : "CKP&!D&!Q";
        }
        leakage_power () {
            value : 0.0970686;
            when : "CKP&!D&Q";
        }
        leakage_power () {
            value : 0.109481;
            when : "CKP&D&!Q";
        }
        leakage_power () {
            value : 0.106547;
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
            capacitance : 0.0103799;
            rise_capacitance : 0.0103199;
            fall_capacitance : 0.0104398;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CKP") {
            direction : "input";
            clock : "true";
            capacitance : 0.0104988;
            rise_capacitance : 0.0104932;
            fall_capacitance : 0.0105043;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_input") {
                    values( \
                    "0.00033675, 0.000339897, 0.000339207, 0.000312799, 0.000309969, 0.000308488, 0.000307144, 0.000304149, 0.00029799, 0.000290863");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.00170989, 0.00172358, 0.00171837, 0.00169944, 0.00169318, 0.00168463, 0.00169663, 0.00172702, 0.00175883, 0.00173856");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("pulse") {
                    values( \
                    "0.182649, 0.35026, 0.603352");
                }
                fall_constraint ("pulse") {
                    values( \
                    "0.294661, 0.324218, 0.506672");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00642436;
            rise_capacitance : 0.00644894;
            fall_capacitance : 0.00639978;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "CKP";
                rise_power ("energy_input") {
                    values( \
                    "-0.00157616, -0.0017284, -0.00190686, -0.00253168, -0.00241552, -0.00228127, -0.00202421, -0.00152174, -0.000413601, 0.00130234");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.016711, 0.0164181, 0.016146, 0.0160486, 0.0161259, 0.0163756, 0.0166652, 0.0171457, 0.0181659, 0.0197308");
                }
            }
            internal_power () {
                when : "!CKP";
                rise_power ("energy_input") {
                    values( \
                    "0.0531659, 0.0531024, 0.0527807, 0.0522606, 0.051499, 0.050897, 0.0507007, 0.0507151, 0.0511089, 0.0520725");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.0705229, 0.0703083, 0.0699553, 0.0695778, 0.0693039, 0.0690933, 0.0690892, 0.0692365, 0.0697922, 0.0708573");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "setup_rising";
                rise_constraint ("constraint") {
                    values( \
                    "0.337566, 0.431396, 0.49401", \
                    "0.325635, 0.415364, 0.468751", \
                    "0.467545, 0.552084, 0.608398");
                }
                fall_constraint ("constraint") {
                    values( \
                    "0.393165, 0.606738, 0.908625", \
                    "0.420264, 0.637369, 0.937501", \
                    "0.666031, 0.875001, 1.16895");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "hold_rising";
                rise_constraint ("constraint") {
                    values( \
                    "-0.0694989, -0.166992, -0.207308", \
                    "-0.155859, -0.236328, -0.265625", \
                    "-0.180843, -0.265625, -0.293945");
                }
                fall_constraint ("constraint") {
                    values( \
                    "-0.152898, -0.359033, -0.621923", \
                    "-0.339551, -0.547851, -0.822918", \
                    "-0.573404, -0.781251, -1.05957");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.02;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CKP";
                timing_type : "rising_edge";
                cell_rise ("delay_core") {
                    values( \
                    "0.161777, 0.18351, 0.225186, 0.265242, 0.342592, 0.455265, 0.603478, 0.898267", \
                    "0.165204, 0.186946, 0.228549, 0.268616, 0.346008, 0.458686, 0.606967, 0.901749", \
                    "0.172, 0.193658, 0.2352, 0.275269, 0.352716, 0.465488, 0.613855, 0.908712", \
                    "0.185671, 0.207102, 0.248386, 0.288393, 0.365946, 0.47897, 0.627599, 0.922774", \
                    "0.209807, 0.230975, 0.271973, 0.311877, 0.38951, 0.502888, 0.65196, 0.947724", \
                    "0.243819, 0.264902, 0.305869, 0.345584, 0.423074, 0.536534, 0.685895, 0.982229", \
                    "0.26321, 0.28427, 0.325062, 0.364838, 0.44245, 0.555855, 0.705262, 1.0018", \
                    "0.284023, 0.305151, 0.345905, 0.38559, 0.463095, 0.576739, 0.726159, 1.02283", \
                    "0.308784, 0.330203, 0.371143, 0.410849, 0.488261, 0.601629, 0.75119, 1.04819", \
                    "0.324743, 0.34693, 0.388491, 0.428365, 0.505793, 0.618977, 0.768278, 1.06527");
                }
                rise_transition ("delay_core") {
                    values( \
                    "0.0920227, 0.117439, 0.168021, 0.218081, 0.317569, 0.466964, 0.66677, 1.06803", \
                    "0.0921474, 0.117415, 0.16798, 0.218033, 0.31754, 0.466966, 0.666782, 1.06797", \
                    "0.0921486, 0.117425, 0.167992, 0.218048, 0.317554, 0.466974, 0.666793, 1.06803", \
                    "0.0921452, 0.117442, 0.168009, 0.218085, 0.317585, 0.467001, 0.666812, 1.0681", \
                    "0.0922612, 0.11743, 0.16803, 0.218133, 0.317579, 0.466968, 0.666756, 1.06802", \
                    "0.0935264, 0.118461, 0.168743, 0.218641, 0.317735, 0.46696, 0.666708, 1.06795", \
                    "0.0941221, 0.119013, 0.169361, 0.219241, 0.318289, 0.467333, 0.666741, 1.06792", \
                    "0.0955379, 0.120131, 0.170019, 0.219776, 0.318971, 0.467877, 0.667246, 1.06798", \
                    "0.0988423, 0.123072, 0.172105, 0.22122, 0.319728, 0.468549, 0.667847, 1.06859", \
                    "0.104888, 0.128004, 0.17564, 0.223906, 0.321188, 0.469141, 0.668009, 1.06894");
                }
                cell_fall ("delay_core") {
                    values( \
                    "0.182315, 0.195954, 0.219205, 0.238728, 0.270697, 0.309667, 0.354284, 0.433233", \
                    "0.185962, 0.199638, 0.222919, 0.242463, 0.274384, 0.313364, 0.357961, 0.436915", \
                    "0.192922, 0.206604, 0.229884, 0.249433, 0.281361, 0.320345, 0.364948, 0.443903", \
                    "0.207834, 0.221528, 0.244798, 0.26437, 0.296362, 0.335382, 0.38002, 0.45899", \
                    "0.24418, 0.257846, 0.281183, 0.30087, 0.333029, 0.372177, 0.416899, 0.49594", \
                    "0.32331, 0.336886, 0.360356, 0.380154, 0.412497, 0.451785, 0.496594, 0.575763", \
                    "0.381785, 0.395622, 0.419405, 0.43932, 0.471702, 0.511066, 0.555952, 0.635199", \
                    "0.455493, 0.470834, 0.496384, 0.517274, 0.550557, 0.590431, 0.635648, 0.71517", \
                    "0.570921, 0.58886, 0.618377, 0.641771, 0.677618, 0.719716, 0.766633, 0.847947", \
                    "0.702347, 0.723542, 0.75798, 0.784639, 0.824468, 0.869718, 0.919048, 1.00277");
                }
                fall_transition ("delay_core") {
                    values( \
                    "0.0606952, 0.0706517, 0.0868634, 0.100201, 0.123258, 0.154147, 0.194474, 0.277004", \
                    "0.0608857, 0.070518, 0.0868973, 0.100378, 0.123232, 0.154155, 0.194426, 0.277017", \
                    "0.0609906, 0.0706547, 0.0870039, 0.100424, 0.123242, 0.154164, 0.194431, 0.277003", \
                    "0.0611406, 0.0709278, 0.0872119, 0.100456, 0.123295, 0.154238, 0.194461, 0.276991", \
                    "0.0612777, 0.0711041, 0.0874595, 0.100695, 0.123475, 0.154325, 0.194484, 0.276976", \
                    "0.0615666, 0.071619, 0.0878465, 0.101276, 0.123822, 0.154309, 0.194372, 0.276934", \
                    "0.0650261, 0.0742795, 0.0895754, 0.102512, 0.124493, 0.154613, 0.194503, 0.276971", \
                    "0.0732534, 0.0826466, 0.0968146, 0.108733, 0.128804, 0.157389, 0.196177, 0.277863", \
                    "0.0879524, 0.0979997, 0.112196, 0.122645, 0.140848, 0.166831, 0.203961, 0.283452", \
                    "0.105849, 0.11691, 0.131331, 0.141288, 0.157298, 0.180356, 0.214947, 0.291761");
                }
            }
            internal_power () {
                related_pin : "CKP";
                rise_power ("energy_core") {
                    values( \
                    "0.0394142, 0.0395093, 0.03965, 0.0397437, 0.0398581, 0.0399459, 0.0398537, 0.0343721", \
                    "0.0395121, 0.0396078, 0.039747, 0.0398406, 0.0399565, 0.0400453, 0.0399571, 0.0345064", \
                    "0.0393312, 0.0394234, 0.0395597, 0.0396554, 0.0397763, 0.0398721, 0.0397918, 0.0344057", \
                    "0.0391579, 0.039242, 0.0393702, 0.0394642, 0.0395908, 0.0396975, 0.0396362, 0.0343843", \
                    "0.0388096, 0.0388803, 0.0389953, 0.0390854, 0.0392178, 0.0393426, 0.0393181, 0.0343695", \
                    "0.0384334, 0.0384954, 0.0385976, 0.0386792, 0.0388059, 0.0389372, 0.0389579, 0.0347102", \
                    "0.0383546, 0.0384111, 0.0385056, 0.0385824, 0.0387034, 0.038833, 0.0388777, 0.0352072", \
                    "0.0383826, 0.038435, 0.0385221, 0.0385929, 0.0387061, 0.0388332, 0.0389031, 0.0360067", \
                    "0.0387148, 0.038761, 0.0388383, 0.038902, 0.0390048, 0.0391219, 0.0392179, 0.037474", \
                    "0.0393594, 0.0394006, 0.0394687, 0.0395254, 0.0396185, 0.0397264, 0.0398277, 0.0390606");
                }
                fall_power ("energy_core") {
                    values( \
                    "0.0431258, 0.0432039, 0.0433133, 0.0433813, 0.0434588, 0.0435178, 0.0435563, 0.0435906", \
                    "0.0431165, 0.0431926, 0.0432988, 0.0433668, 0.0434445, 0.0435027, 0.0435409, 0.0435749", \
                    "0.0429751, 0.0430514, 0.0431544, 0.0432219, 0.0432994, 0.0433582, 0.0433976, 0.0434324", \
                    "0.0428814, 0.0429577, 0.0430628, 0.0431302, 0.043214, 0.0432798, 0.043324, 0.0433646", \
                    "0.0427597, 0.0428267, 0.0429307, 0.043006, 0.0430994, 0.0431784, 0.0432348, 0.043289", \
                    "0.0429775, 0.0430319, 0.0431265, 0.0432011, 0.0433059, 0.0434031, 0.0434773, 0.0435536", \
                    "0.0434617, 0.0435095, 0.0435921, 0.04366, 0.0437632, 0.0438631, 0.0439444, 0.0440307", \
                    "0.0443886, 0.0444281, 0.0444961, 0.0445606, 0.0446597, 0.0447619, 0.0448488, 0.0449451", \
                    "0.0463168, 0.0463466, 0.0464052, 0.0464586, 0.0465472, 0.0466456, 0.0467346, 0.0468403", \
                    "0.0491644, 0.0491871, 0.0492337, 0.0492778, 0.0493548, 0.0494455, 0.0495324, 0.049641");
                }
            }
        }
    }
    cell ("swb_bank6") {
        area : 359.094;
        cell_leakage_power : 0.731661;
        leakage_power () {
            value : 0.705614;
            when : "!CLK&!D0&!D1&!D2&!D3&!D4&!D5&!Q0&!Q1&!Q2&!Q3&!Q4&!Q5";
        }
        leakage_power () {
            value : 0.664371;
            when : "!CLK&!D0&!D1&!D2&!D3&!D4&!D5&Q0&Q1&Q2&Q3&Q4&Q5";
        }
        leakage_power () {
            value : 0.79648;
            when : "!CLK&D0&D1&D2&D3&D4&D5&!Q0&!Q1&!Q2&!Q3&!Q4&!Q5";
        }
        leakage_power () {
            value : 0.75008;
            when : "!CLK&D0&D1&D2&D3&D4&D5&Q0&Q1&Q2&Q3&Q4&Q5";
        }
        leakage_power () {
            value : 0.710672;
            when : "CLK&!D0&!D1&!D2&!D3&!D4&!D5&!Q0&!Q1&!Q2&!Q3&!Q4&!Q5";
        }
        leakage_power () {
            value : 0.698238;
            when : "CLK&!D0&!D1&!D2&!D3&!D4&!D5&Q0&Q1&Q2&Q3&Q4&Q5";
        }
        leakage_power () {
            value : 0.772708;
            when : "CLK&D0&D1&D2&D3&D4&D5&!Q0&!Q1&!Q2&!Q3&!Q4&!Q5";
        }
        leakage_power () {
            value : 0.755127;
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
            capacitance : 0.029107;
            rise_capacitance : 0.0291161;
            fall_capacitance : 0.0290979;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_bank_input") {
                    values( \
                    "0.265628, 0.252053, 0.254692");
                }
                fall_power ("energy_bank_input") {
                    values( \
                    "0.360023, 0.350504, 0.35387");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("pulse_bank") {
                    values( \
                    "0.242187, 0.260416");
                }
                fall_constraint ("pulse_bank") {
                    values( \
                    "0.258333, 0.291666");
                }
            }
        }
        bundle ("D") {
            members ("D0", "D1", "D2", "D3", "D4", "D5");
            direction : "input";
            capacitance : 0.0063406;
            rise_capacitance : 0.00633595;
            fall_capacitance : 0.00634524;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "CLK";
                rise_power ("energy_bank_input") {
                    values( \
                    "-0.0033502, -0.00406666, -0.00202565");
                }
                fall_power ("energy_bank_input") {
                    values( \
                    "0.0180102, 0.0177953, 0.0197918");
                }
            }
            internal_power () {
                when : "!CLK";
                rise_power ("energy_bank_input") {
                    values( \
                    "0.0535911, 0.0518909, 0.0518017");
                }
                fall_power ("energy_bank_input") {
                    values( \
                    "0.0679861, 0.0669677, 0.0675426");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_bank") {
                    values( \
                    "0.177604, 0.268749", \
                    "0.0447916, 0.143229");
                }
                fall_constraint ("constraint_bank") {
                    values( \
                    "0.177604, 0.403124", \
                    "0.0447916, 0.257812");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_bank") {
                    values( \
                    "-0.0322916, -0.111979", \
                    "0.0447916, -0.0572916");
                }
                fall_constraint ("constraint_bank") {
                    values( \
                    "-0.0645831, -0.268749", \
                    "0.0447916, -0.143229");
                }
            }
        }
        bundle ("Q") {
            members ("Q0", "Q1", "Q2", "Q3", "Q4", "Q5");
            direction : "output";
            function : "IQ";
            max_capacitance : 0.02;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_bank") {
                    values( \
                    "0.298823, 0.437977, 1.03298", \
                    "0.362805, 0.502095, 1.097", \
                    "0.494988, 0.634582, 1.22934");
                }
                rise_transition ("delay_bank") {
                    values( \
                    "0.0935843, 0.269123, 1.06933", \
                    "0.0937275, 0.269068, 1.06931", \
                    "0.0937712, 0.269114, 1.06932");
                }
                cell_fall ("delay_bank") {
                    values( \
                    "0.307177, 0.38112, 0.55882", \
                    "0.369205, 0.443138, 0.620926", \
                    "0.502748, 0.576832, 0.754967");
                }
                fall_transition ("delay_bank") {
                    values( \
                    "0.0624595, 0.112279, 0.277609", \
                    "0.0623868, 0.112412, 0.277622", \
                    "0.0627444, 0.112795, 0.277674");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_bank") {
                    values( \
                    "0.0429359, 0.043248, 0.0436475", \
                    "0.0430783, 0.0434008, 0.0437971", \
                    "0.043511, 0.0438298, 0.0442201");
                }
                fall_power ("energy_bank") {
                    values( \
                    "0.0393653, 0.0397286, 0.039975", \
                    "0.03901, 0.0393669, 0.0396162", \
                    "0.0383363, 0.0386764, 0.0389651");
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
