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
            capacitance : 0.0286721;
            rise_capacitance : 0.0286713;
            fall_capacitance : 0.0286728;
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
                    "0.0150378, 0.0164896, 0.0185965, 0.0226471, 0.0278532, 0.0342115, 0.0436022, 0.0590989", \
                    "0.0194897, 0.0208638, 0.0229005, 0.0268974, 0.0321074, 0.0385031, 0.0479542, 0.0635259", \
                    "0.027493, 0.0293686, 0.0318763, 0.0359718, 0.0410857, 0.0474386, 0.0568908, 0.0725086", \
                    "0.0389621, 0.0417351, 0.0454207, 0.0516733, 0.0585899, 0.0658934, 0.0752997, 0.0908509", \
                    "0.0557914, 0.0599659, 0.0655108, 0.0748815, 0.0851709, 0.0959157, 0.10941, 0.127897", \
                    "0.0806703, 0.0868415, 0.0950884, 0.109129, 0.124595, 0.140729, 0.160877, 0.188181", \
                    "0.0973671, 0.104733, 0.114647, 0.131613, 0.150413, 0.170094, 0.194706, 0.228016", \
                    "0.119076, 0.127858, 0.139718, 0.160158, 0.182981, 0.207021, 0.237212, 0.278153", \
                    "0.155646, 0.166476, 0.181181, 0.206717, 0.235514, 0.266132, 0.304909, 0.357866", \
                    "0.201361, 0.214342, 0.232044, 0.262978, 0.298129, 0.335797, 0.383913, 0.450233");
                }
                rise_transition ("delay_driver") {
                    values( \
                    "0.0091454, 0.0108872, 0.0135169, 0.0187662, 0.0257589, 0.0345049, 0.0476169, 0.0694724", \
                    "0.00949755, 0.0110003, 0.0135214, 0.0187673, 0.0257612, 0.0345041, 0.0476167, 0.0694717", \
                    "0.0137939, 0.014748, 0.016484, 0.0204954, 0.0265134, 0.0346204, 0.0476195, 0.0694721", \
                    "0.020602, 0.0223525, 0.0247369, 0.0289679, 0.0333821, 0.0397366, 0.050502, 0.0702675", \
                    "0.0319284, 0.0343914, 0.0376757, 0.043301, 0.049671, 0.0566088, 0.0655143, 0.0810042", \
                    "0.049689, 0.0534588, 0.0584354, 0.0667758, 0.0759213, 0.0854866, 0.0976674, 0.114865", \
                    "0.0615808, 0.066212, 0.0723592, 0.0827017, 0.0939512, 0.105579, 0.120128, 0.140203", \
                    "0.0769232, 0.0825581, 0.0901129, 0.102967, 0.11699, 0.131442, 0.149311, 0.17349", \
                    "0.102562, 0.109627, 0.119223, 0.135777, 0.154136, 0.173233, 0.196828, 0.22834", \
                    "0.134729, 0.143149, 0.154733, 0.175059, 0.198024, 0.222286, 0.252613, 0.293229");
                }
                cell_fall ("delay_driver") {
                    values( \
                    "0.0143477, 0.0156344, 0.0175061, 0.0210925, 0.0256839, 0.0312675, 0.039492, 0.0530379", \
                    "0.0175689, 0.0188281, 0.0206834, 0.0242912, 0.0289476, 0.0346118, 0.0429296, 0.0565742", \
                    "0.0225051, 0.024349, 0.026846, 0.0311721, 0.0359811, 0.0416539, 0.0500279, 0.0637676", \
                    "0.0282271, 0.0308917, 0.0344937, 0.0407329, 0.0477532, 0.0552248, 0.064746, 0.0785433", \
                    "0.0338115, 0.037699, 0.0429508, 0.0520157, 0.0621932, 0.0730117, 0.0867827, 0.105818", \
                    "0.0365583, 0.0422188, 0.0498702, 0.0630821, 0.0779126, 0.0936607, 0.113673, 0.141274", \
                    "0.0353076, 0.042082, 0.0512463, 0.0670966, 0.0849232, 0.10386, 0.127927, 0.161118", \
                    "0.0307767, 0.0388846, 0.0498741, 0.0689237, 0.0903965, 0.113257, 0.142361, 0.182516", \
                    "0.0175106, 0.027625, 0.0413556, 0.0652219, 0.0922155, 0.121072, 0.157936, 0.20895", \
                    "-0.00615328, 0.00611665, 0.0228102, 0.0519132, 0.0849456, 0.12038, 0.165811, 0.228935");
                }
                fall_transition ("delay_driver") {
                    values( \
                    "0.00702821, 0.0084267, 0.010528, 0.0147352, 0.0203615, 0.0273939, 0.0379497, 0.0555475", \
                    "0.0075917, 0.00878548, 0.0106662, 0.0147299, 0.0203628, 0.0273941, 0.0379498, 0.0555472", \
                    "0.0114009, 0.0126492, 0.014329, 0.0173163, 0.0218488, 0.0280688, 0.0380325, 0.0555496", \
                    "0.0175569, 0.0193127, 0.0216754, 0.0257545, 0.0303871, 0.0353316, 0.0431847, 0.058008", \
                    "0.0275442, 0.0301027, 0.0335026, 0.039283, 0.0457281, 0.0525961, 0.0614457, 0.0739404", \
                    "0.0433596, 0.0471449, 0.0521636, 0.0606274, 0.069939, 0.0797177, 0.0921094, 0.109315", \
                    "0.0543174, 0.0588794, 0.0649365, 0.0751743, 0.0864338, 0.0981973, 0.113019, 0.133434", \
                    "0.0688012, 0.0742772, 0.081587, 0.0939971, 0.107675, 0.121977, 0.139941, 0.164509", \
                    "0.0934919, 0.100327, 0.109491, 0.125172, 0.142585, 0.160882, 0.183881, 0.215232", \
                    "0.124699, 0.132923, 0.144045, 0.163246, 0.18475, 0.207497, 0.236225, 0.275471");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_driver") {
                    values( \
                    "0.0660356, 0.0665167, 0.0671376, 0.0681067, 0.0690739, 0.0699667, 0.0709144, 0.0719332", \
                    "0.0653628, 0.0657573, 0.0663084, 0.0672394, 0.0682486, 0.0692089, 0.0702781, 0.0714148", \
                    "0.0648362, 0.0651537, 0.0655953, 0.0664021, 0.0673162, 0.0682675, 0.0693466, 0.0705877", \
                    "0.0645197, 0.0647569, 0.0650972, 0.0657317, 0.0664738, 0.067273, 0.0682351, 0.0694258", \
                    "0.06446, 0.0646012, 0.064814, 0.0652196, 0.0657412, 0.06631, 0.0670606, 0.0680497", \
                    "0.0653255, 0.0653448, 0.0653903, 0.0655444, 0.065779, 0.0660895, 0.0665476, 0.0672262", \
                    "0.0664571, 0.0663919, 0.0663468, 0.0663281, 0.0664117, 0.0665647, 0.066841, 0.067327", \
                    "0.0684272, 0.0682547, 0.0680774, 0.0678662, 0.0677454, 0.0677121, 0.0677697, 0.0680046", \
                    "0.0726656, 0.0723185, 0.0719242, 0.0713913, 0.0709512, 0.0706146, 0.0703302, 0.0701619", \
                    "0.0791549, 0.0786141, 0.0779639, 0.0770307, 0.0761883, 0.0754773, 0.0747816, 0.0741093");
                }
                fall_power ("energy_driver") {
                    values( \
                    "0.0218522, 0.0223115, 0.0228902, 0.0237755, 0.0246017, 0.0253172, 0.0260332, 0.0267469", \
                    "0.0205345, 0.0209688, 0.0215511, 0.022514, 0.0234753, 0.0243404, 0.0252187, 0.0261061", \
                    "0.0193057, 0.0196252, 0.0201601, 0.0210324, 0.0220145, 0.0229334, 0.0239443, 0.0250198", \
                    "0.0183549, 0.0185992, 0.0189786, 0.0196417, 0.020409, 0.0212323, 0.0222073, 0.0233638", \
                    "0.0179374, 0.0180655, 0.0182662, 0.0186606, 0.0191601, 0.0197291, 0.0204748, 0.0214855", \
                    "0.0186245, 0.0186216, 0.0186505, 0.0187625, 0.0189611, 0.019235, 0.0196504, 0.020302", \
                    "0.0196719, 0.0195908, 0.0195134, 0.0194616, 0.0194915, 0.0196042, 0.0198304, 0.020248", \
                    "0.0215641, 0.0213748, 0.0211715, 0.0209109, 0.0207286, 0.0206301, 0.0206214, 0.0207654", \
                    "0.0257504, 0.0253974, 0.0249769, 0.0243757, 0.0238485, 0.023421, 0.0230424, 0.0227463", \
                    "0.0322502, 0.0316987, 0.0310244, 0.0300146, 0.0290669, 0.0282364, 0.0273965, 0.0265514");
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
                    "0.0761408, 0.0783024, 0.0812473, 0.086447, 0.0925348, 0.0993803, 0.108774, 0.123268", \
                    "0.079607, 0.081768, 0.0847123, 0.0899111, 0.0959977, 0.102843, 0.112237, 0.126734", \
                    "0.0867319, 0.0888932, 0.0918361, 0.0970306, 0.10311, 0.109946, 0.119333, 0.133825", \
                    "0.10151, 0.103663, 0.106597, 0.111771, 0.117826, 0.12464, 0.134003, 0.148481", \
                    "0.130244, 0.132501, 0.135548, 0.140848, 0.14698, 0.153839, 0.163235, 0.177735", \
                    "0.1696, 0.172399, 0.176117, 0.182448, 0.189501, 0.197113, 0.207207, 0.222334", \
                    "0.191674, 0.194827, 0.199016, 0.206115, 0.213862, 0.222172, 0.232887, 0.248593", \
                    "0.215595, 0.219168, 0.223924, 0.231929, 0.240678, 0.249816, 0.261488, 0.278125", \
                    "0.245645, 0.249816, 0.255375, 0.264807, 0.275141, 0.285864, 0.299315, 0.317811", \
                    "0.269519, 0.274297, 0.280725, 0.291694, 0.303699, 0.316185, 0.331756, 0.352833");
                }
                rise_transition ("delay_driver") {
                    values( \
                    "0.01856, 0.0200834, 0.0222881, 0.0265471, 0.0320888, 0.0389353, 0.0492434, 0.0666804", \
                    "0.01856, 0.0200823, 0.0222861, 0.0265503, 0.0320919, 0.038939, 0.0492467, 0.0666799", \
                    "0.0185572, 0.0200685, 0.0222822, 0.0265528, 0.0320944, 0.0389529, 0.0492563, 0.0666888", \
                    "0.0185745, 0.0201032, 0.0223152, 0.0265883, 0.0321411, 0.0389969, 0.0493012, 0.0667228", \
                    "0.0204701, 0.0218646, 0.0239156, 0.0279205, 0.0332069, 0.0398356, 0.0499053, 0.0671103", \
                    "0.0269171, 0.0283882, 0.0304467, 0.0342739, 0.0391743, 0.0452714, 0.0545847, 0.0707672", \
                    "0.0312422, 0.0328489, 0.0350426, 0.0389718, 0.043796, 0.049652, 0.0585246, 0.0739958", \
                    "0.0366138, 0.0384126, 0.0408411, 0.0450753, 0.0500367, 0.0557776, 0.0642555, 0.0788896", \
                    "0.0449389, 0.0470538, 0.0498893, 0.054745, 0.0602135, 0.0662196, 0.0745112, 0.0882036", \
                    "0.0542725, 0.0567191, 0.0600215, 0.065646, 0.0718822, 0.0785075, 0.0872193, 0.100571");
                }
                cell_fall ("delay_driver") {
                    values( \
                    "0.0900324, 0.0923145, 0.0954509, 0.101042, 0.107628, 0.115035, 0.125145, 0.140564", \
                    "0.0944612, 0.0967426, 0.0998786, 0.105468, 0.112054, 0.119462, 0.129573, 0.144996", \
                    "0.103454, 0.105736, 0.108869, 0.114453, 0.12103, 0.128431, 0.138536, 0.153956", \
                    "0.121784, 0.124062, 0.127189, 0.132753, 0.139308, 0.146682, 0.156761, 0.172164", \
                    "0.158888, 0.161149, 0.164249, 0.169776, 0.176288, 0.183621, 0.193663, 0.209046", \
                    "0.224701, 0.227287, 0.230782, 0.236847, 0.243809, 0.25151, 0.261907, 0.277618", \
                    "0.268227, 0.271109, 0.274998, 0.281659, 0.289206, 0.297356, 0.308205, 0.32444", \
                    "0.322764, 0.326009, 0.330382, 0.337888, 0.346245, 0.355158, 0.366738, 0.383718", \
                    "0.408724, 0.412491, 0.417612, 0.426437, 0.436203, 0.446518, 0.459664, 0.478227", \
                    "0.507432, 0.511778, 0.517672, 0.52789, 0.539207, 0.551142, 0.566249, 0.587086");
                }
                fall_transition ("delay_driver") {
                    values( \
                    "0.0184462, 0.0200346, 0.0222915, 0.026543, 0.0319443, 0.0385136, 0.0482604, 0.0645557", \
                    "0.0184441, 0.0200309, 0.0222926, 0.0265421, 0.0319465, 0.0385158, 0.0482618, 0.0645553", \
                    "0.0184472, 0.0200397, 0.0222976, 0.0265484, 0.0319527, 0.0385247, 0.0482709, 0.0645617", \
                    "0.0184505, 0.0200447, 0.0223065, 0.0265657, 0.0319809, 0.0385611, 0.0483104, 0.0645965", \
                    "0.0186073, 0.0202101, 0.0224737, 0.0267462, 0.03216, 0.0387381, 0.0484696, 0.0647199", \
                    "0.0230981, 0.0246589, 0.0268116, 0.0308046, 0.0358689, 0.0420705, 0.0513034, 0.0668772", \
                    "0.0268762, 0.0285524, 0.0308064, 0.034819, 0.0397452, 0.0456991, 0.0546261, 0.0698097", \
                    "0.0317433, 0.0336156, 0.0360907, 0.0403419, 0.0453072, 0.0510902, 0.059586, 0.0740591", \
                    "0.0395237, 0.0417155, 0.0446068, 0.0494502, 0.0548668, 0.0607719, 0.0689283, 0.0824776", \
                    "0.0483583, 0.0508872, 0.0542437, 0.0598678, 0.0660178, 0.0724789, 0.0808997, 0.093992");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_driver") {
                    values( \
                    "0.0218522, 0.0223115, 0.0228902, 0.0237755, 0.0246017, 0.0253172, 0.0260332, 0.0267469", \
                    "0.0205345, 0.0209688, 0.0215511, 0.022514, 0.0234753, 0.0243404, 0.0252187, 0.0261061", \
                    "0.0193057, 0.0196252, 0.0201601, 0.0210324, 0.0220145, 0.0229334, 0.0239443, 0.0250198", \
                    "0.0183549, 0.0185992, 0.0189786, 0.0196417, 0.020409, 0.0212323, 0.0222073, 0.0233638", \
                    "0.0179374, 0.0180655, 0.0182662, 0.0186606, 0.0191601, 0.0197291, 0.0204748, 0.0214855", \
                    "0.0186245, 0.0186216, 0.0186505, 0.0187625, 0.0189611, 0.019235, 0.0196504, 0.020302", \
                    "0.0196719, 0.0195908, 0.0195134, 0.0194616, 0.0194915, 0.0196042, 0.0198304, 0.020248", \
                    "0.0215641, 0.0213748, 0.0211715, 0.0209109, 0.0207286, 0.0206301, 0.0206214, 0.0207654", \
                    "0.0257504, 0.0253974, 0.0249769, 0.0243757, 0.0238485, 0.023421, 0.0230424, 0.0227463", \
                    "0.0322502, 0.0316987, 0.0310244, 0.0300146, 0.0290669, 0.0282364, 0.0273965, 0.0265514");
                }
                fall_power ("energy_driver") {
                    values( \
                    "0.0660356, 0.0665167, 0.0671376, 0.0681067, 0.0690739, 0.0699667, 0.0709144, 0.0719332", \
                    "0.0653628, 0.0657573, 0.0663084, 0.0672394, 0.0682486, 0.0692089, 0.0702781, 0.0714148", \
                    "0.0648362, 0.0651537, 0.0655953, 0.0664021, 0.0673162, 0.0682675, 0.0693466, 0.0705877", \
                    "0.0645197, 0.0647569, 0.0650972, 0.0657317, 0.0664738, 0.067273, 0.0682351, 0.0694258", \
                    "0.06446, 0.0646012, 0.064814, 0.0652196, 0.0657412, 0.06631, 0.0670606, 0.0680497", \
                    "0.0653255, 0.0653448, 0.0653903, 0.0655444, 0.065779, 0.0660895, 0.0665476, 0.0672262", \
                    "0.0664571, 0.0663919, 0.0663468, 0.0663281, 0.0664117, 0.0665647, 0.066841, 0.067327", \
                    "0.0684272, 0.0682547, 0.0680774, 0.0678662, 0.0677454, 0.0677121, 0.0677697, 0.0680046", \
                    "0.0726656, 0.0723185, 0.0719242, 0.0713913, 0.0709512, 0.0706146, 0.0703302, 0.0701619", \
                    "0.0791549, 0.0786141, 0.0779639, 0.0770307, 0.0761883, 0.0754773, 0.0747816, 0.0741093");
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
            capacitance : 0.0103788;
            rise_capacitance : 0.0103207;
            fall_capacitance : 0.0104369;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CKP") {
            direction : "input";
            clock : "true";
            capacitance : 0.010498;
            rise_capacitance : 0.0104944;
            fall_capacitance : 0.0105016;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_input") {
                    values( \
                    "0.000337764, 0.00034419, 0.000311239, 0.000312288, 0.000311355, 0.000309079, 0.000306375, 0.000303214, 0.000297638, 0.000290907");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.00172012, 0.00172751, 0.00170268, 0.00170283, 0.00170096, 0.00169548, 0.00169298, 0.00172927, 0.00176112, 0.00173969");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("pulse") {
                    values( \
                    "0.184667, 0.348306, 0.603352");
                }
                fall_constraint ("pulse") {
                    values( \
                    "0.291633, 0.32552, 0.508463");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00640097;
            rise_capacitance : 0.00640333;
            fall_capacitance : 0.00639861;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "CKP";
                rise_power ("energy_input") {
                    values( \
                    "-0.00158567, -0.00170712, -0.00197781, -0.00231642, -0.00245413, -0.00228846, -0.00201737, -0.00151895, -0.000411657, 0.00130802");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.0168472, 0.016469, 0.0162052, 0.0160777, 0.016111, 0.0163768, 0.0166663, 0.0171466, 0.0181667, 0.0197318");
                }
            }
            internal_power () {
                when : "!CKP";
                rise_power ("energy_input") {
                    values( \
                    "0.0532289, 0.0531601, 0.0528363, 0.0522889, 0.0515138, 0.0508563, 0.0506691, 0.0506721, 0.0510785, 0.0520745");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.0706748, 0.0703515, 0.0699756, 0.0696183, 0.0693312, 0.0691053, 0.0690909, 0.0692319, 0.0697803, 0.0708382");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "setup_rising";
                rise_constraint ("constraint") {
                    values( \
                    "0.332602, 0.431396, 0.49015", \
                    "0.326331, 0.414469, 0.464844", \
                    "0.468096, 0.552735, 0.603271");
                }
                fall_constraint ("constraint") {
                    values( \
                    "0.389194, 0.600476, 0.903663", \
                    "0.424438, 0.634683, 0.932293", \
                    "0.670993, 0.873048, 1.16467");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "hold_rising";
                rise_constraint ("constraint") {
                    values( \
                    "-0.0704918, -0.167688, -0.211167", \
                    "-0.157947, -0.237223, -0.267578", \
                    "-0.186356, -0.265625, -0.2948");
                }
                fall_constraint ("constraint") {
                    values( \
                    "-0.155876, -0.359729, -0.626885", \
                    "-0.342334, -0.547851, -0.822267", \
                    "-0.581123, -0.783204, -1.06128");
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
                    "0.162003, 0.18376, 0.225357, 0.265409, 0.34276, 0.455407, 0.603669, 0.898444", \
                    "0.165388, 0.187146, 0.228762, 0.268835, 0.346212, 0.458879, 0.607141, 0.901912", \
                    "0.172147, 0.193826, 0.235374, 0.275449, 0.352882, 0.465641, 0.613985, 0.908831", \
                    "0.185575, 0.206999, 0.248276, 0.288283, 0.365837, 0.478878, 0.627522, 0.922714", \
                    "0.209733, 0.230904, 0.271902, 0.311807, 0.389447, 0.502825, 0.651896, 0.947664", \
                    "0.24374, 0.264854, 0.305813, 0.345543, 0.423032, 0.536489, 0.685851, 0.982187", \
                    "0.263118, 0.284209, 0.325, 0.364783, 0.4424, 0.555807, 0.705216, 1.00176", \
                    "0.283938, 0.30508, 0.345841, 0.385545, 0.463054, 0.576708, 0.726124, 1.0228", \
                    "0.308713, 0.330154, 0.371106, 0.410816, 0.488223, 0.6016, 0.751169, 1.04816", \
                    "0.324728, 0.346904, 0.388461, 0.428341, 0.505781, 0.618962, 0.768266, 1.06527");
                }
                rise_transition ("delay_core") {
                    values( \
                    "0.0919649, 0.117305, 0.167928, 0.218009, 0.317482, 0.466895, 0.666686, 1.06797", \
                    "0.091965, 0.117308, 0.167932, 0.218016, 0.317499, 0.466898, 0.666697, 1.06798", \
                    "0.0919665, 0.117316, 0.167944, 0.218029, 0.317536, 0.466926, 0.666708, 1.068", \
                    "0.0919698, 0.117334, 0.167971, 0.218055, 0.317565, 0.466969, 0.666786, 1.06807", \
                    "0.0920704, 0.1174, 0.167967, 0.218058, 0.317541, 0.466937, 0.666738, 1.06802", \
                    "0.0933171, 0.118457, 0.168692, 0.21856, 0.317693, 0.466923, 0.666682, 1.06793", \
                    "0.0939, 0.118933, 0.169376, 0.219159, 0.318273, 0.467292, 0.666715, 1.0679", \
                    "0.0953457, 0.120103, 0.169986, 0.219687, 0.318898, 0.467854, 0.667233, 1.06797", \
                    "0.098644, 0.122847, 0.171969, 0.221159, 0.319573, 0.468357, 0.667842, 1.06857", \
                    "0.104634, 0.127851, 0.175563, 0.223792, 0.321112, 0.468938, 0.667973, 1.06895");
                }
                cell_fall ("delay_core") {
                    values( \
                    "0.182529, 0.196199, 0.219486, 0.239023, 0.270962, 0.309905, 0.354493, 0.433433", \
                    "0.186195, 0.199868, 0.223165, 0.242704, 0.274635, 0.313579, 0.358167, 0.437103", \
                    "0.193038, 0.206711, 0.23002, 0.249566, 0.281498, 0.320448, 0.365037, 0.44398", \
                    "0.207905, 0.221562, 0.244903, 0.264489, 0.296455, 0.335446, 0.380065, 0.459029", \
                    "0.244225, 0.257858, 0.281261, 0.300963, 0.333096, 0.372216, 0.416917, 0.495951", \
                    "0.323325, 0.33692, 0.360393, 0.380206, 0.41251, 0.451777, 0.496596, 0.575751", \
                    "0.381784, 0.395665, 0.419425, 0.439345, 0.471727, 0.511063, 0.555949, 0.635181", \
                    "0.455543, 0.470846, 0.496469, 0.517361, 0.550603, 0.590442, 0.635647, 0.715152", \
                    "0.570929, 0.588915, 0.61848, 0.64179, 0.677677, 0.719734, 0.766627, 0.847914", \
                    "0.702387, 0.72357, 0.758086, 0.784672, 0.82449, 0.869756, 0.91906, 1.00275");
                }
                fall_transition ("delay_core") {
                    values( \
                    "0.0603516, 0.0702869, 0.0866011, 0.100021, 0.12301, 0.153954, 0.194282, 0.276912", \
                    "0.0604259, 0.070334, 0.0866396, 0.100045, 0.123027, 0.153956, 0.194275, 0.27691", \
                    "0.0605263, 0.0704092, 0.0867065, 0.100094, 0.123061, 0.153962, 0.194263, 0.276907", \
                    "0.0606995, 0.0705222, 0.0868379, 0.100203, 0.123136, 0.153987, 0.194271, 0.276906", \
                    "0.0608313, 0.0707122, 0.0870859, 0.100434, 0.12331, 0.154075, 0.194304, 0.276893", \
                    "0.061424, 0.0713843, 0.087692, 0.100926, 0.123533, 0.154064, 0.194241, 0.27681", \
                    "0.0646423, 0.0741295, 0.0895369, 0.102207, 0.124208, 0.154371, 0.194368, 0.276866", \
                    "0.0729296, 0.0823153, 0.0967745, 0.108397, 0.128605, 0.157091, 0.196019, 0.277779", \
                    "0.0879026, 0.097875, 0.111898, 0.122466, 0.140548, 0.166494, 0.203705, 0.283303", \
                    "0.105764, 0.116838, 0.131118, 0.141034, 0.157023, 0.180058, 0.214708, 0.29161");
                }
            }
            internal_power () {
                related_pin : "CKP";
                rise_power ("energy_core") {
                    values( \
                    "0.0394259, 0.039521, 0.0396597, 0.0397531, 0.0398674, 0.0399548, 0.0398628, 0.0343743", \
                    "0.039414, 0.0395097, 0.0396495, 0.0397446, 0.0398597, 0.0399467, 0.0398576, 0.0343996", \
                    "0.0394131, 0.0395055, 0.0396417, 0.0397369, 0.0398562, 0.0399486, 0.0398658, 0.0344728", \
                    "0.0391805, 0.0392622, 0.0393878, 0.0394809, 0.0396071, 0.0397143, 0.0396532, 0.0343975", \
                    "0.0387956, 0.0388675, 0.0389819, 0.0390714, 0.0392029, 0.0393272, 0.0393017, 0.0343481", \
                    "0.0384419, 0.038504, 0.0386056, 0.0386876, 0.038814, 0.038945, 0.038965, 0.0347137", \
                    "0.0383633, 0.0384208, 0.0385151, 0.0385921, 0.0387128, 0.0388422, 0.0388868, 0.0352129", \
                    "0.0383916, 0.0384445, 0.0385318, 0.0386031, 0.0387169, 0.0388429, 0.0389121, 0.036013", \
                    "0.0387154, 0.0387621, 0.0388394, 0.0389033, 0.0390057, 0.0391225, 0.0392181, 0.0374721", \
                    "0.0393605, 0.0394007, 0.0394687, 0.0395255, 0.0396178, 0.0397233, 0.0398267, 0.0390585");
                }
                fall_power ("energy_core") {
                    values( \
                    "0.0431222, 0.0432007, 0.0433061, 0.0433755, 0.043453, 0.0435113, 0.0435499, 0.0435843", \
                    "0.043052, 0.0431296, 0.0432358, 0.043303, 0.0433805, 0.043438, 0.0434772, 0.0435118", \
                    "0.0430186, 0.0430952, 0.0432, 0.043268, 0.0433469, 0.0434071, 0.0434472, 0.043483", \
                    "0.0429005, 0.0429745, 0.0430793, 0.0431478, 0.0432307, 0.043295, 0.0433394, 0.04338", \
                    "0.0427448, 0.0428133, 0.0429164, 0.0429894, 0.0430834, 0.0431619, 0.0432182, 0.0432726", \
                    "0.0429788, 0.0430343, 0.0431276, 0.0432006, 0.043305, 0.0434011, 0.0434755, 0.0435521", \
                    "0.0434621, 0.0435105, 0.0435952, 0.0436647, 0.0437688, 0.04387, 0.0439519, 0.0440395", \
                    "0.0443883, 0.0444279, 0.0444992, 0.0445619, 0.0446616, 0.0447639, 0.0448506, 0.0449476", \
                    "0.0463234, 0.0463534, 0.0464121, 0.0464657, 0.0465543, 0.0466516, 0.0467416, 0.0468474", \
                    "0.0491641, 0.0491866, 0.0492329, 0.0492768, 0.0493541, 0.0494442, 0.0495299, 0.0496393");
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
            capacitance : 0.0291028;
            rise_capacitance : 0.0291019;
            fall_capacitance : 0.0291037;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_bank_input") {
                    values( \
                    "0.265416, 0.252152, 0.254717");
                }
                fall_power ("energy_bank_input") {
                    values( \
                    "0.36008, 0.350722, 0.353871");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("pulse_bank") {
                    values( \
                    "0.234618, 0.259765");
                }
                fall_constraint ("pulse_bank") {
                    values( \
                    "0.255305, 0.290364");
                }
            }
        }
        bundle ("D") {
            members ("D0", "D1", "D2", "D3", "D4", "D5");
            direction : "input";
            capacitance : 0.00634623;
            rise_capacitance : 0.00634811;
            fall_capacitance : 0.00634435;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "CLK";
                rise_power ("energy_bank_input") {
                    values( \
                    "-0.00334553, -0.00407361, -0.00202553");
                }
                fall_power ("energy_bank_input") {
                    values( \
                    "0.0180663, 0.0177816, 0.0197917");
                }
            }
            internal_power () {
                when : "!CLK";
                rise_power ("energy_bank_input") {
                    values( \
                    "0.0536601, 0.0518948, 0.0518116");
                }
                fall_power ("energy_bank_input") {
                    values( \
                    "0.068017, 0.0669567, 0.0675213");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_bank") {
                    values( \
                    "0.172558, 0.26665", \
                    "0.0496906, 0.139648");
                }
                fall_constraint ("constraint_bank") {
                    values( \
                    "0.172053, 0.382128", \
                    "0.0419921, 0.251546");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_bank") {
                    values( \
                    "-0.0368326, -0.124577", \
                    "0.0202962, -0.0608723");
                }
                fall_constraint ("constraint_bank") {
                    values( \
                    "-0.0630695, -0.26665", \
                    "0.0405924, -0.160237");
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
                    "0.298851, 0.438035, 1.03303", \
                    "0.362654, 0.501934, 1.09683", \
                    "0.494819, 0.634438, 1.2292");
                }
                rise_transition ("delay_bank") {
                    values( \
                    "0.0935521, 0.269053, 1.06929", \
                    "0.0935525, 0.269049, 1.06933", \
                    "0.0935815, 0.269051, 1.06933");
                }
                cell_fall ("delay_bank") {
                    values( \
                    "0.307398, 0.38133, 0.558997", \
                    "0.369185, 0.443123, 0.620868", \
                    "0.502692, 0.57684, 0.754906");
                }
                fall_transition ("delay_bank") {
                    values( \
                    "0.0620497, 0.112172, 0.277516", \
                    "0.0620154, 0.112193, 0.277551", \
                    "0.0625591, 0.112483, 0.277561");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_bank") {
                    values( \
                    "0.0429362, 0.0432428, 0.04364", \
                    "0.0431053, 0.0434163, 0.0438124", \
                    "0.0435322, 0.0438563, 0.044248");
                }
                fall_power ("energy_bank") {
                    values( \
                    "0.0393649, 0.0397302, 0.0399819", \
                    "0.0389967, 0.0393548, 0.0396072", \
                    "0.0383264, 0.0386772, 0.0389668");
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
