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
            max_capacitance : 0.0545;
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
            max_capacitance : 0.0547;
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
        area : 42.5408;
        cell_leakage_power : 0.108485;
        leakage_power () {
            value : 0.0985446;
            when : "!CKP&!D&!Q";
        }
        leakage_power () {
            value : 0.0943133;
            when : "!CKP&!D&Q";
        }
        leakage_power () {
            value : 0.122775;
            when : "!CKP&D&!Q";
        }
        leakage_power () {
            value : 0.118309;
            when : "!CKP&D&Q";
        }
        leakage_power () {
            value : 0.098545;
            when : "CKP&!D&!Q";
        }
        leakage_power () {
            value : 0.102338;
            when : "CKP&!D&Q";
        }
        leakage_power () {
            value : 0.11475;
            when : "CKP&D&!Q";
        }
        leakage_power () {
            value : 0.118309;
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
            capacitance : 0.00956278;
            rise_capacitance : 0.00950433;
            fall_capacitance : 0.00962122;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CKP") {
            direction : "input";
            clock : "true";
            capacitance : 0.00964258;
            rise_capacitance : 0.00963817;
            fall_capacitance : 0.009647;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_input") {
                    values( \
                    "0.000306866, 0.000307446, 0.000303369, 0.000278298, 0.000277607, 0.000276007, 0.000274237, 0.000271338, 0.000265337, 0.000258175");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.00174057, 0.00171238, 0.0017284, 0.00170494, 0.00171108, 0.00169863, 0.0016973, 0.00169684, 0.00173605, 0.00175538");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00526733;
            rise_capacitance : 0.00528442;
            fall_capacitance : 0.00525024;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "CKP";
                rise_power ("energy_input") {
                    values( \
                    "-0.00163919, -0.00169574, -0.00183358, -0.00215671, -0.002195, -0.00214272, -0.0020042, -0.00175237, -0.00116214, -0.000231413");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.0130831, 0.0128782, 0.0126731, 0.0125725, 0.0125782, 0.0126957, 0.0128343, 0.0130725, 0.0135885, 0.0143893");
                }
            }
            internal_power () {
                when : "!CKP";
                rise_power ("energy_input") {
                    values( \
                    "0.047925, 0.0478107, 0.0476275, 0.0473387, 0.0466774, 0.0460276, 0.0457384, 0.0455715, 0.0455905, 0.0460067");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.0604757, 0.0603165, 0.0600209, 0.0597052, 0.0594032, 0.0590743, 0.0589369, 0.0588796, 0.0590095, 0.0594591");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "setup_rising";
                rise_constraint ("constraint") {
                    values( \
                    "0.347495, 0.464795, 0.555761", \
                    "0.361816, 0.465494, 0.536459", \
                    "0.507242, 0.604167, 0.676758");
                }
                fall_constraint ("constraint") {
                    values( \
                    "0.426922, 0.648486, 0.99243", \
                    "0.498193, 0.716145, 1.05729", \
                    "0.793944, 1.01042, 1.33984");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "hold_rising";
                rise_constraint ("constraint") {
                    values( \
                    "-0.0913414, -0.200391, -0.269059", \
                    "-0.200391, -0.2972, -0.34375", \
                    "-0.269059, -0.359375, -0.410156");
                }
                fall_constraint ("constraint") {
                    values( \
                    "-0.190626, -0.406348, -0.705728", \
                    "-0.400781, -0.619465, -0.932293", \
                    "-0.688085, -0.906251, -1.2168");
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
                    "0.194156, 0.216549, 0.259259, 0.300232, 0.378939, 0.492497, 0.641264, 0.936519", \
                    "0.197636, 0.220041, 0.262761, 0.303766, 0.38248, 0.496066, 0.644836, 0.940086", \
                    "0.204565, 0.22694, 0.269625, 0.310634, 0.38937, 0.502998, 0.651804, 0.947085", \
                    "0.218876, 0.241107, 0.283594, 0.32447, 0.403159, 0.516878, 0.665842, 0.96133", \
                    "0.246495, 0.268451, 0.310549, 0.351209, 0.429787, 0.543658, 0.69295, 0.988953", \
                    "0.291335, 0.313249, 0.355111, 0.395572, 0.473959, 0.587844, 0.737329, 1.03384", \
                    "0.318517, 0.340499, 0.382475, 0.423028, 0.501325, 0.615114, 0.764605, 1.06128", \
                    "0.349681, 0.371821, 0.413897, 0.454417, 0.532839, 0.646718, 0.796161, 1.09291", \
                    "0.391786, 0.414446, 0.456963, 0.497623, 0.576064, 0.689848, 0.839469, 1.13633", \
                    "0.428953, 0.452627, 0.49615, 0.537228, 0.615935, 0.729638, 0.87897, 1.17595");
                }
                rise_transition ("delay_core") {
                    values( \
                    "0.0965202, 0.121761, 0.172333, 0.222105, 0.320845, 0.469167, 0.668058, 1.06867", \
                    "0.096342, 0.121864, 0.172369, 0.222188, 0.320825, 0.469199, 0.668081, 1.06867", \
                    "0.096384, 0.121881, 0.172388, 0.222207, 0.320832, 0.469202, 0.668077, 1.06861", \
                    "0.0964942, 0.121905, 0.172426, 0.222261, 0.32087, 0.469225, 0.668093, 1.06869", \
                    "0.09667, 0.122007, 0.172539, 0.22238, 0.320968, 0.469278, 0.668108, 1.06869", \
                    "0.0978494, 0.122826, 0.173034, 0.222684, 0.321081, 0.469318, 0.668094, 1.06864", \
                    "0.0988273, 0.124035, 0.174042, 0.223504, 0.321619, 0.469483, 0.668128, 1.06862", \
                    "0.100904, 0.125559, 0.17521, 0.224584, 0.322537, 0.470166, 0.66851, 1.06862", \
                    "0.105187, 0.129349, 0.178088, 0.226638, 0.323874, 0.471248, 0.66934, 1.0692", \
                    "0.112297, 0.13565, 0.182958, 0.230535, 0.326187, 0.472352, 0.669798, 1.06972");
                }
                cell_fall ("delay_core") {
                    values( \
                    "0.246821, 0.264906, 0.295371, 0.320048, 0.358646, 0.404129, 0.454679, 0.541256", \
                    "0.250243, 0.268303, 0.298773, 0.323463, 0.362074, 0.407489, 0.458047, 0.544626", \
                    "0.256767, 0.27482, 0.305278, 0.329962, 0.368562, 0.413969, 0.464526, 0.551104", \
                    "0.270373, 0.288389, 0.318833, 0.343523, 0.382145, 0.427578, 0.478151, 0.564743", \
                    "0.303422, 0.321373, 0.351784, 0.376565, 0.4153, 0.460892, 0.511536, 0.598196", \
                    "0.383924, 0.401767, 0.432176, 0.457031, 0.496056, 0.541911, 0.592705, 0.679503", \
                    "0.449833, 0.46761, 0.498025, 0.522916, 0.561962, 0.60784, 0.658721, 0.745602", \
                    "0.538921, 0.557148, 0.587923, 0.612813, 0.651833, 0.697774, 0.74871, 0.835675", \
                    "0.681492, 0.702694, 0.737323, 0.764236, 0.805033, 0.852199, 0.903917, 0.991581", \
                    "0.844571, 0.869487, 0.909612, 0.939836, 0.984583, 1.03501, 1.08932, 1.17981");
                }
                fall_transition ("delay_core") {
                    values( \
                    "0.0824276, 0.094525, 0.112545, 0.126402, 0.14907, 0.179271, 0.219057, 0.300371", \
                    "0.0825155, 0.0945371, 0.112621, 0.126394, 0.149231, 0.179289, 0.218917, 0.300295", \
                    "0.0825669, 0.0945852, 0.112667, 0.126428, 0.149251, 0.179298, 0.218919, 0.300291", \
                    "0.0826063, 0.0946711, 0.112758, 0.126526, 0.149338, 0.179348, 0.218946, 0.300312", \
                    "0.0826589, 0.0948154, 0.113033, 0.126907, 0.14956, 0.17958, 0.219178, 0.300387", \
                    "0.0827786, 0.0951816, 0.11352, 0.127361, 0.149977, 0.179777, 0.21932, 0.300436", \
                    "0.0835291, 0.0959358, 0.114118, 0.127841, 0.150358, 0.179832, 0.219251, 0.300401", \
                    "0.0886402, 0.100073, 0.116728, 0.129601, 0.151235, 0.180165, 0.219512, 0.300522", \
                    "0.105876, 0.117315, 0.132209, 0.143063, 0.161079, 0.186744, 0.223802, 0.303057", \
                    "0.127265, 0.139466, 0.154051, 0.16364, 0.178822, 0.201272, 0.235997, 0.312542");
                }
            }
            internal_power () {
                related_pin : "CKP";
                rise_power ("energy_core") {
                    values( \
                    "0.03883, 0.038915, 0.0390514, 0.0391522, 0.0392885, 0.039402, 0.0393122, 0.0333748", \
                    "0.0388311, 0.0389166, 0.039053, 0.0391548, 0.039292, 0.0394064, 0.039319, 0.0334136", \
                    "0.0387673, 0.0388528, 0.0389887, 0.0390914, 0.0392304, 0.0393467, 0.0392653, 0.0334275", \
                    "0.0387145, 0.0387934, 0.0389192, 0.0390153, 0.0391516, 0.0392728, 0.039206, 0.0335053", \
                    "0.03842, 0.0384882, 0.0385978, 0.038685, 0.0388161, 0.0389447, 0.0389085, 0.0334962", \
                    "0.0381075, 0.0381662, 0.0382623, 0.0383401, 0.0384623, 0.0385926, 0.038597, 0.0338348", \
                    "0.038023, 0.0380763, 0.0381648, 0.0382377, 0.0383533, 0.0384798, 0.0385086, 0.0343138", \
                    "0.0380172, 0.0380659, 0.0381467, 0.0382137, 0.0383212, 0.0384421, 0.0384973, 0.0350983", \
                    "0.0382297, 0.0382731, 0.0383455, 0.0384052, 0.0385022, 0.0386159, 0.0387002, 0.0365495", \
                    "0.0387311, 0.0387679, 0.0388308, 0.038884, 0.0389714, 0.0390731, 0.0391691, 0.0381457");
                }
                fall_power ("energy_core") {
                    values( \
                    "0.0417918, 0.0418664, 0.0419804, 0.0420587, 0.0421532, 0.0422292, 0.0422813, 0.0423286", \
                    "0.0417431, 0.0418197, 0.041933, 0.0420112, 0.0421056, 0.0421823, 0.0422337, 0.0422808", \
                    "0.0416358, 0.0417084, 0.0418179, 0.0418933, 0.0419876, 0.0420624, 0.0421138, 0.0421616", \
                    "0.0415453, 0.0416151, 0.0417233, 0.041798, 0.0418941, 0.0419709, 0.0420249, 0.0420753", \
                    "0.0414741, 0.041539, 0.0416406, 0.0417155, 0.0418139, 0.0418992, 0.0419611, 0.042021", \
                    "0.0415683, 0.0416185, 0.041706, 0.0417781, 0.0418834, 0.0419828, 0.0420602, 0.0421416", \
                    "0.041914, 0.0419574, 0.0420366, 0.0421026, 0.0422045, 0.042308, 0.0423934, 0.0424859", \
                    "0.0426232, 0.0426552, 0.0427193, 0.0427767, 0.0428725, 0.0429746, 0.0430643, 0.0431663", \
                    "0.0442177, 0.0442402, 0.0442882, 0.0443346, 0.0444177, 0.0445136, 0.0446039, 0.0447139", \
                    "0.0465667, 0.04658, 0.0466132, 0.0466505, 0.0467195, 0.0468045, 0.046891, 0.0470026");
                }
            }
        }
    }
}
