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
        area : 45.0432;
        cell_leakage_power : 0.103059;
        leakage_power () {
            value : 0.0991442;
            when : "!CKP&!D&!Q";
        }
        leakage_power () {
            value : 0.0922752;
            when : "!CKP&!D&Q";
        }
        leakage_power () {
            value : 0.114271;
            when : "!CKP&D&!Q";
        }
        leakage_power () {
            value : 0.106545;
            when : "!CKP&D&Q";
        }
        leakage_power () {
            value : 0.0991442;
            when : "CKP&!D&!Q";
        }
        leakage_power () {
            value : 0.0970663;
            when : "CKP&!D&Q";
        }
        leakage_power () {
            value : 0.109481;
            when : "CKP&D&!Q";
        }
        leakage_power () {
            value : 0.106545;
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
            capacitance : 0.0103797;
            rise_capacitance : 0.0103198;
            fall_capacitance : 0.0104397;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CKP") {
            direction : "input";
            clock : "true";
            capacitance : 0.0104987;
            rise_capacitance : 0.0104931;
            fall_capacitance : 0.0105043;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_input") {
                    values( \
                    "0.000334472, 0.000337704, 0.000337046, 0.000310702, 0.000307878, 0.000306406, 0.000305064, 0.000302071, 0.000295912, 0.000288664");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.00171183, 0.00172558, 0.0017203, 0.00170148, 0.00169524, 0.00168669, 0.00169871, 0.00172909, 0.0017609, 0.00174063");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00642444;
            rise_capacitance : 0.00644906;
            fall_capacitance : 0.00639983;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "CKP";
                rise_power ("energy_input") {
                    values( \
                    "-0.0015759, -0.00172815, -0.00190671, -0.0025313, -0.00241529, -0.00228102, -0.00202396, -0.00152147, -0.000413344, 0.0013026");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.0167107, 0.0164178, 0.0161457, 0.0160484, 0.0161257, 0.0163753, 0.0166649, 0.0171455, 0.0181657, 0.0197306");
                }
            }
            internal_power () {
                when : "!CKP";
                rise_power ("energy_input") {
                    values( \
                    "0.0531526, 0.0530889, 0.052767, 0.0522474, 0.0514855, 0.0508834, 0.050687, 0.0507014, 0.0510953, 0.052059");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.0705339, 0.0703193, 0.0699661, 0.0695885, 0.0693147, 0.0691041, 0.0691, 0.0692473, 0.069803, 0.0708681");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "setup_rising";
                rise_constraint ("constraint") {
                    values( \
                    "0.337566, 0.431396, 0.49401", \
                    "0.325635, 0.418945, 0.468751", \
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
                    "0.161775, 0.183508, 0.225183, 0.26524, 0.34259, 0.455263, 0.603476, 0.898265", \
                    "0.165202, 0.186944, 0.228547, 0.268614, 0.346006, 0.458684, 0.606965, 0.901747", \
                    "0.171998, 0.193656, 0.235198, 0.275267, 0.352714, 0.465486, 0.613853, 0.90871", \
                    "0.185669, 0.2071, 0.248384, 0.288391, 0.365944, 0.478968, 0.627597, 0.922772", \
                    "0.209805, 0.230973, 0.27197, 0.311874, 0.389508, 0.502885, 0.651957, 0.947722", \
                    "0.243816, 0.264899, 0.305866, 0.345581, 0.423071, 0.536531, 0.685892, 0.982226", \
                    "0.263206, 0.284266, 0.325059, 0.364834, 0.442446, 0.555851, 0.705258, 1.0018", \
                    "0.284018, 0.305147, 0.345901, 0.385586, 0.463091, 0.576734, 0.726154, 1.02283", \
                    "0.308779, 0.330198, 0.371138, 0.410844, 0.488255, 0.601624, 0.751184, 1.04818", \
                    "0.324736, 0.346923, 0.388484, 0.428358, 0.505786, 0.61897, 0.768272, 1.06526");
                }
                rise_transition ("delay_core") {
                    values( \
                    "0.0920231, 0.117439, 0.168021, 0.218081, 0.31757, 0.466964, 0.666771, 1.06803", \
                    "0.0921479, 0.117415, 0.167981, 0.218033, 0.317541, 0.466966, 0.666782, 1.06797", \
                    "0.0921491, 0.117425, 0.167993, 0.218048, 0.317554, 0.466974, 0.666794, 1.06803", \
                    "0.0921457, 0.117442, 0.168009, 0.218086, 0.317586, 0.467002, 0.666812, 1.0681", \
                    "0.0922616, 0.11743, 0.168031, 0.218133, 0.31758, 0.466968, 0.666756, 1.06802", \
                    "0.0935269, 0.118462, 0.168743, 0.218642, 0.317735, 0.466961, 0.666708, 1.06795", \
                    "0.0941226, 0.119013, 0.169361, 0.219242, 0.318289, 0.467333, 0.666741, 1.06792", \
                    "0.0955384, 0.120132, 0.17002, 0.219777, 0.318971, 0.467878, 0.667247, 1.06798", \
                    "0.0988423, 0.123072, 0.172106, 0.221221, 0.319729, 0.468549, 0.667848, 1.06859", \
                    "0.104888, 0.128004, 0.175641, 0.223906, 0.321188, 0.469142, 0.66801, 1.06894");
                }
                cell_fall ("delay_core") {
                    values( \
                    "0.182312, 0.19595, 0.219201, 0.238724, 0.270692, 0.309663, 0.354278, 0.433227", \
                    "0.185959, 0.199634, 0.222915, 0.242459, 0.274379, 0.313359, 0.357956, 0.436909", \
                    "0.192918, 0.206601, 0.22988, 0.249429, 0.281357, 0.32034, 0.364942, 0.443898", \
                    "0.20783, 0.221524, 0.244794, 0.264366, 0.296357, 0.335377, 0.380015, 0.458985", \
                    "0.244177, 0.257843, 0.281179, 0.300866, 0.333025, 0.372173, 0.416894, 0.495935", \
                    "0.323307, 0.336883, 0.360352, 0.38015, 0.412492, 0.451781, 0.496589, 0.575757", \
                    "0.381781, 0.395617, 0.4194, 0.439315, 0.471697, 0.511061, 0.555946, 0.635193", \
                    "0.455488, 0.470829, 0.496378, 0.517268, 0.550551, 0.590425, 0.635641, 0.715163", \
                    "0.570914, 0.588853, 0.618369, 0.641764, 0.67761, 0.719708, 0.766625, 0.847939", \
                    "0.702338, 0.723532, 0.757971, 0.784629, 0.824458, 0.869708, 0.919038, 1.00276");
                }
                fall_transition ("delay_core") {
                    values( \
                    "0.0606944, 0.0706507, 0.0868625, 0.100199, 0.123257, 0.154147, 0.194473, 0.277002", \
                    "0.0608843, 0.0705162, 0.0868958, 0.100378, 0.123232, 0.154154, 0.194425, 0.277016", \
                    "0.0609893, 0.070653, 0.0870024, 0.100423, 0.123242, 0.154163, 0.194429, 0.277002", \
                    "0.0611396, 0.0709264, 0.0872108, 0.100456, 0.123294, 0.154237, 0.19446, 0.27699", \
                    "0.0612767, 0.0711027, 0.0874583, 0.100694, 0.123473, 0.154325, 0.194483, 0.276975", \
                    "0.061565, 0.0716182, 0.0878456, 0.101274, 0.123822, 0.154308, 0.194371, 0.276933", \
                    "0.0650247, 0.0742788, 0.0895747, 0.102511, 0.124492, 0.154612, 0.194501, 0.27697", \
                    "0.0732524, 0.0826456, 0.0968136, 0.108732, 0.128804, 0.157388, 0.196176, 0.277862", \
                    "0.0879508, 0.0979976, 0.112195, 0.122644, 0.140848, 0.16683, 0.203961, 0.283451", \
                    "0.105848, 0.116908, 0.13133, 0.141288, 0.157298, 0.180355, 0.214946, 0.29176");
                }
            }
            internal_power () {
                related_pin : "CKP";
                rise_power ("energy_core") {
                    values( \
                    "0.0394145, 0.0395096, 0.0396501, 0.0397439, 0.0398584, 0.0399462, 0.0398538, 0.034372", \
                    "0.0395121, 0.0396081, 0.0397472, 0.0398407, 0.0399565, 0.0400453, 0.0399571, 0.0345062", \
                    "0.0393312, 0.0394234, 0.0395597, 0.0396554, 0.0397763, 0.0398721, 0.0397918, 0.0344054", \
                    "0.0391577, 0.0392419, 0.0393699, 0.0394642, 0.0395906, 0.0396975, 0.0396361, 0.034384", \
                    "0.0388096, 0.0388802, 0.038995, 0.0390852, 0.0392176, 0.0393426, 0.0393179, 0.0343692", \
                    "0.0384331, 0.0384952, 0.0385974, 0.0386791, 0.0388059, 0.0389369, 0.0389578, 0.0347098", \
                    "0.0383543, 0.0384109, 0.0385054, 0.0385822, 0.0387033, 0.0388327, 0.0388777, 0.0352068", \
                    "0.0383824, 0.0384347, 0.0385218, 0.0385926, 0.0387058, 0.0388331, 0.0389028, 0.0360065", \
                    "0.0387146, 0.0387609, 0.0388382, 0.0389018, 0.0390047, 0.0391218, 0.0392177, 0.0374737", \
                    "0.0393595, 0.0394003, 0.0394684, 0.0395251, 0.0396183, 0.0397262, 0.0398274, 0.0390603");
                }
                fall_power ("energy_core") {
                    values( \
                    "0.0431252, 0.0432031, 0.0433127, 0.0433805, 0.0434582, 0.0435171, 0.0435557, 0.0435898", \
                    "0.0431158, 0.0431919, 0.0432981, 0.0433661, 0.0434438, 0.043502, 0.0435402, 0.0435742", \
                    "0.0429742, 0.0430505, 0.0431537, 0.0432212, 0.0432985, 0.0433573, 0.0433967, 0.0434317", \
                    "0.0428806, 0.0429569, 0.043062, 0.0431294, 0.0432132, 0.043279, 0.0433232, 0.0433638", \
                    "0.0427591, 0.0428261, 0.0429301, 0.0430054, 0.0430988, 0.0431778, 0.0432342, 0.0432882", \
                    "0.0429767, 0.0430312, 0.0431259, 0.0432003, 0.0433051, 0.0434023, 0.0434767, 0.043553", \
                    "0.0434611, 0.0435088, 0.0435915, 0.0436593, 0.0437624, 0.0438624, 0.0439438, 0.0440301", \
                    "0.0443878, 0.0444275, 0.0444955, 0.04456, 0.0446589, 0.0447613, 0.044848, 0.0449445", \
                    "0.046316, 0.046346, 0.0464044, 0.0464578, 0.0465466, 0.0466448, 0.0467338, 0.0468396", \
                    "0.0491637, 0.0491863, 0.0492329, 0.049277, 0.049354, 0.0494448, 0.0495316, 0.0496402");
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
