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
        area : 32.5312;
        cell_leakage_power : 0.0860816;
        leakage_power () {
            value : 0.0801338;
            when : "CLK";
        }
        leakage_power () {
            value : 0.0920293;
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
            capacitance : 0.0190517;
            rise_capacitance : 0.0191412;
            fall_capacitance : 0.0189622;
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
                    "0.0146689, 0.0170812, 0.0200385, 0.0259367, 0.0334194, 0.0427979, 0.0567386, 0.0798113", \
                    "0.0194889, 0.0215557, 0.0245762, 0.0303737, 0.038106, 0.0475034, 0.0614032, 0.084625", \
                    "0.0278011, 0.030475, 0.0339354, 0.0396444, 0.0472671, 0.0567124, 0.0707576, 0.0939902", \
                    "0.039605, 0.0433916, 0.0486272, 0.0568365, 0.0658079, 0.0752627, 0.0892475, 0.112445", \
                    "0.0566418, 0.0627128, 0.0702863, 0.0826772, 0.095778, 0.109307, 0.126122, 0.149753", \
                    "0.0820978, 0.0909496, 0.102295, 0.12087, 0.140623, 0.160781, 0.185612, 0.219033", \
                    "0.0991575, 0.109753, 0.123386, 0.145892, 0.170033, 0.194598, 0.2249, 0.265482", \
                    "0.121243, 0.13383, 0.150281, 0.177513, 0.206908, 0.23711, 0.274356, 0.324172", \
                    "0.158289, 0.173895, 0.194357, 0.228631, 0.266024, 0.304816, 0.352978, 0.417605", \
                    "0.204572, 0.223283, 0.247995, 0.289717, 0.335677, 0.383797, 0.444104, 0.52565");
                }
                rise_transition ("delay_driver") {
                    values( \
                    "0.0107624, 0.0128664, 0.0173225, 0.0247795, 0.034862, 0.0477406, 0.0675914, 0.100217", \
                    "0.0116677, 0.0134201, 0.0171888, 0.0248128, 0.0351219, 0.0480054, 0.0674926, 0.100114", \
                    "0.0151924, 0.0163927, 0.0199119, 0.0264787, 0.0349772, 0.048085, 0.0674014, 0.100212", \
                    "0.0226045, 0.0254465, 0.0286547, 0.0328647, 0.0407588, 0.0510345, 0.0686378, 0.100229", \
                    "0.0333633, 0.0369924, 0.0417202, 0.049309, 0.0572488, 0.0659137, 0.0798808, 0.106332", \
                    "0.0513656, 0.0564872, 0.0633843, 0.0743601, 0.0858923, 0.0981338, 0.113627, 0.135659", \
                    "0.063249, 0.0696888, 0.0780356, 0.0917941, 0.105906, 0.120457, 0.138681, 0.164026", \
                    "0.0787899, 0.0867647, 0.0972, 0.114017, 0.131693, 0.149501, 0.171515, 0.201392", \
                    "0.104614, 0.114771, 0.128, 0.150051, 0.173363, 0.19695, 0.22562, 0.263739", \
                    "0.137074, 0.149272, 0.165402, 0.192744, 0.222381, 0.25268, 0.28968, 0.33832");
                }
                cell_fall ("delay_driver") {
                    values( \
                    "0.0142434, 0.0163462, 0.0190358, 0.0241725, 0.0308805, 0.0391196, 0.0512931, 0.0714866", \
                    "0.017641, 0.0194828, 0.0222263, 0.0275694, 0.0343693, 0.0426176, 0.054915, 0.075173", \
                    "0.023061, 0.0254584, 0.0287085, 0.0346981, 0.0415187, 0.0498801, 0.0622431, 0.0825917", \
                    "0.0288138, 0.0324233, 0.0375825, 0.0458633, 0.0549956, 0.0645946, 0.0771145, 0.0975205", \
                    "0.0345857, 0.0402226, 0.0474369, 0.0596406, 0.0728927, 0.0866154, 0.103954, 0.127614", \
                    "0.0379256, 0.045989, 0.0566312, 0.07427, 0.093513, 0.113539, 0.13868, 0.172858", \
                    "0.0368956, 0.0466307, 0.0594202, 0.0806392, 0.103724, 0.127824, 0.157989, 0.199114", \
                    "0.0327413, 0.0443801, 0.0596672, 0.0852007, 0.113143, 0.142271, 0.178736, 0.228466", \
                    "0.0199332, 0.0344944, 0.0536284, 0.0857081, 0.120964, 0.157814, 0.204173, 0.267443", \
                    "-0.00319011, 0.0145168, 0.0377794, 0.0770131, 0.120239, 0.165705, 0.223037, 0.301584");
                }
                fall_transition ("delay_driver") {
                    values( \
                    "0.0090233, 0.0104466, 0.014016, 0.0197746, 0.0281411, 0.038529, 0.0541692, 0.0803718", \
                    "0.00926202, 0.0111322, 0.0137164, 0.0200219, 0.0280568, 0.0384101, 0.0541675, 0.0804629", \
                    "0.0142714, 0.0149023, 0.0163581, 0.0217916, 0.0291175, 0.0386012, 0.0542186, 0.0804423", \
                    "0.0187397, 0.0224039, 0.0248642, 0.0301965, 0.0359033, 0.0440737, 0.0570504, 0.0810056", \
                    "0.0293305, 0.0328015, 0.0375459, 0.0448968, 0.0533314, 0.0620194, 0.0730736, 0.0923787", \
                    "0.0447434, 0.0498836, 0.0571336, 0.0681558, 0.0798597, 0.0925008, 0.10798, 0.129697", \
                    "0.0559179, 0.0623099, 0.0704062, 0.084052, 0.0984157, 0.113272, 0.131834, 0.157229", \
                    "0.0704142, 0.0781776, 0.088242, 0.104652, 0.122144, 0.140056, 0.162434, 0.192817", \
                    "0.0953954, 0.10516, 0.117829, 0.138639, 0.160953, 0.183961, 0.212465, 0.251028", \
                    "0.126833, 0.138668, 0.154131, 0.179708, 0.20755, 0.23629, 0.271961, 0.320112");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_driver") {
                    values( \
                    "0.0497641, 0.0499669, 0.0503784, 0.0512284, 0.051861, 0.0524466, 0.0532211, 0.054007", \
                    "0.0495363, 0.049621, 0.0499108, 0.0507147, 0.0514974, 0.0520632, 0.0528742, 0.0537753", \
                    "0.0489903, 0.0490129, 0.049194, 0.0498644, 0.0506155, 0.0513079, 0.052113, 0.0530447", \
                    "0.0487893, 0.0491114, 0.049299, 0.0494712, 0.0499956, 0.0506708, 0.0514494, 0.0524354", \
                    "0.0487738, 0.0489366, 0.0491149, 0.0493698, 0.0498361, 0.0502183, 0.0508438, 0.0517128", \
                    "0.0494105, 0.0495354, 0.0495623, 0.0495493, 0.049783, 0.0500345, 0.0504289, 0.0509936", \
                    "0.0504036, 0.0503124, 0.0501555, 0.0500441, 0.0500513, 0.0501987, 0.0505177, 0.0509783", \
                    "0.0516631, 0.0515226, 0.0513241, 0.0510323, 0.0509928, 0.0509641, 0.0510631, 0.0512971", \
                    "0.0547004, 0.0543737, 0.053998, 0.0534343, 0.0530687, 0.0527785, 0.0525922, 0.0525004", \
                    "0.0594279, 0.058837, 0.0581464, 0.0572735, 0.0565155, 0.0559347, 0.0553713, 0.0548889");
                }
                fall_power ("energy_driver") {
                    values( \
                    "0.021832, 0.0221265, 0.0225238, 0.023311, 0.024184, 0.0247331, 0.0252357, 0.0258103", \
                    "0.0211383, 0.0215634, 0.021983, 0.0226431, 0.0235137, 0.0243109, 0.0248557, 0.0255333", \
                    "0.0208198, 0.0209404, 0.0214121, 0.0221789, 0.022764, 0.0235381, 0.0243068, 0.025059", \
                    "0.0193662, 0.0199206, 0.0204659, 0.0208836, 0.0217524, 0.0225589, 0.0233062, 0.0242386", \
                    "0.0194626, 0.019483, 0.0195879, 0.0199108, 0.0203153, 0.0210471, 0.0216556, 0.0225394", \
                    "0.0198433, 0.0197796, 0.0198196, 0.0201405, 0.020286, 0.0205074, 0.0210553, 0.0216556", \
                    "0.0204992, 0.0205074, 0.020499, 0.0203544, 0.0204266, 0.0207127, 0.0208906, 0.0214036", \
                    "0.0217882, 0.0216547, 0.0214744, 0.0211711, 0.0211872, 0.0211946, 0.0212479, 0.0215143", \
                    "0.0245765, 0.0242885, 0.0239031, 0.0233615, 0.0230944, 0.0227473, 0.0226069, 0.0225052", \
                    "0.0289751, 0.0284495, 0.0278852, 0.0270131, 0.0263031, 0.0257162, 0.0251773, 0.0246742");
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
                    "0.0675799, 0.0697773, 0.0729377, 0.0784918, 0.0850323, 0.0924002, 0.102726, 0.119024", \
                    "0.0712864, 0.0736991, 0.0767123, 0.0822516, 0.0887438, 0.096197, 0.106524, 0.122739", \
                    "0.0789971, 0.0812872, 0.0842882, 0.08988, 0.0963242, 0.103767, 0.114088, 0.130323", \
                    "0.094393, 0.0965532, 0.0995939, 0.105175, 0.111585, 0.118982, 0.129283, 0.145546", \
                    "0.121787, 0.124231, 0.127426, 0.133216, 0.139809, 0.147293, 0.15768, 0.174005", \
                    "0.157555, 0.160561, 0.164455, 0.171244, 0.17881, 0.186973, 0.197987, 0.214796", \
                    "0.177068, 0.180569, 0.184934, 0.192476, 0.20076, 0.209536, 0.221092, 0.238333", \
                    "0.197584, 0.201546, 0.206525, 0.215035, 0.224307, 0.234005, 0.24641, 0.264441", \
                    "0.221513, 0.225959, 0.232022, 0.242051, 0.252924, 0.264184, 0.278291, 0.297965", \
                    "0.236646, 0.241811, 0.248738, 0.260414, 0.273174, 0.28634, 0.302631, 0.324816");
                }
                rise_transition ("delay_driver") {
                    values( \
                    "0.0201386, 0.0214086, 0.0231671, 0.0275386, 0.0338969, 0.0416066, 0.0537765, 0.0743972", \
                    "0.0186722, 0.0211127, 0.0236542, 0.0283173, 0.0341828, 0.0420209, 0.0538323, 0.074365", \
                    "0.0184934, 0.0214074, 0.0235195, 0.0281862, 0.0342246, 0.0419459, 0.0538868, 0.0743944", \
                    "0.0196075, 0.0215862, 0.0229855, 0.0277124, 0.0341661, 0.0416657, 0.053924, 0.0744181", \
                    "0.0208815, 0.0223451, 0.0248671, 0.0294453, 0.0351829, 0.0431147, 0.0544877, 0.0748841", \
                    "0.0280102, 0.0296682, 0.0310295, 0.0354584, 0.0407049, 0.0482932, 0.058655, 0.0779685", \
                    "0.0315988, 0.0337317, 0.0359433, 0.039935, 0.0455833, 0.052306, 0.0623621, 0.0805978", \
                    "0.0371819, 0.0386018, 0.0417017, 0.0461306, 0.0515931, 0.0576195, 0.0675257, 0.0850416", \
                    "0.0448523, 0.0472764, 0.0505686, 0.0555725, 0.0613113, 0.0681838, 0.0774737, 0.0933563", \
                    "0.0542861, 0.0571765, 0.0605259, 0.0667014, 0.0732857, 0.0804811, 0.0898828, 0.105134");
                }
                cell_fall ("delay_driver") {
                    values( \
                    "0.132491, 0.135633, 0.139826, 0.147146, 0.155477, 0.16449, 0.176404, 0.193931", \
                    "0.136991, 0.140175, 0.14443, 0.151802, 0.160031, 0.169039, 0.180984, 0.19848", \
                    "0.146022, 0.149269, 0.153401, 0.160762, 0.169091, 0.178111, 0.189993, 0.207502", \
                    "0.164186, 0.167279, 0.171683, 0.178869, 0.187155, 0.196174, 0.208054, 0.225571", \
                    "0.201222, 0.204335, 0.208694, 0.215904, 0.224153, 0.233156, 0.245021, 0.262493", \
                    "0.275456, 0.278674, 0.282936, 0.290251, 0.298503, 0.307491, 0.319372, 0.336835", \
                    "0.329338, 0.332855, 0.337523, 0.345465, 0.354342, 0.363812, 0.376162, 0.393937", \
                    "0.397422, 0.401453, 0.406572, 0.415475, 0.4253, 0.435638, 0.448862, 0.46767", \
                    "0.506245, 0.510841, 0.516836, 0.527166, 0.538566, 0.550509, 0.565441, 0.586166", \
                    "0.632863, 0.637986, 0.644956, 0.656744, 0.669824, 0.68357, 0.700677, 0.724088");
                }
                fall_transition ("delay_driver") {
                    values( \
                    "0.0277958, 0.0297289, 0.031946, 0.0369347, 0.0426115, 0.0492634, 0.0590532, 0.0747154", \
                    "0.0271434, 0.0296625, 0.03218, 0.0367181, 0.0425604, 0.049017, 0.0588612, 0.0747781", \
                    "0.027246, 0.0298815, 0.031801, 0.0366331, 0.0423353, 0.0493662, 0.0586627, 0.0747646", \
                    "0.0277589, 0.0289199, 0.0323901, 0.0370886, 0.0427191, 0.0491895, 0.059077, 0.0746756", \
                    "0.0276612, 0.0289241, 0.0323934, 0.0370738, 0.0427471, 0.0491881, 0.0591309, 0.0747695", \
                    "0.0286735, 0.0305925, 0.0332906, 0.037812, 0.043434, 0.049792, 0.0597432, 0.0753579", \
                    "0.033078, 0.0347947, 0.0378417, 0.0423319, 0.0471597, 0.0536572, 0.0628742, 0.0777557", \
                    "0.0385891, 0.0404391, 0.0434888, 0.0484976, 0.0539128, 0.0599076, 0.0687051, 0.0833877", \
                    "0.0470528, 0.0496889, 0.0530015, 0.0586688, 0.0647047, 0.0710569, 0.0798247, 0.0938197", \
                    "0.0574867, 0.060047, 0.0640775, 0.070544, 0.0773485, 0.0846462, 0.0939466, 0.10758");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_driver") {
                    values( \
                    "0.021832, 0.0221265, 0.0225238, 0.023311, 0.024184, 0.0247331, 0.0252357, 0.0258103", \
                    "0.0211383, 0.0215634, 0.021983, 0.0226431, 0.0235137, 0.0243109, 0.0248557, 0.0255333", \
                    "0.0208198, 0.0209404, 0.0214121, 0.0221789, 0.022764, 0.0235381, 0.0243068, 0.025059", \
                    "0.0193662, 0.0199206, 0.0204659, 0.0208836, 0.0217524, 0.0225589, 0.0233062, 0.0242386", \
                    "0.0194626, 0.019483, 0.0195879, 0.0199108, 0.0203153, 0.0210471, 0.0216556, 0.0225394", \
                    "0.0198433, 0.0197796, 0.0198196, 0.0201405, 0.020286, 0.0205074, 0.0210553, 0.0216556", \
                    "0.0204992, 0.0205074, 0.020499, 0.0203544, 0.0204266, 0.0207127, 0.0208906, 0.0214036", \
                    "0.0217882, 0.0216547, 0.0214744, 0.0211711, 0.0211872, 0.0211946, 0.0212479, 0.0215143", \
                    "0.0245765, 0.0242885, 0.0239031, 0.0233615, 0.0230944, 0.0227473, 0.0226069, 0.0225052", \
                    "0.0289751, 0.0284495, 0.0278852, 0.0270131, 0.0263031, 0.0257162, 0.0251773, 0.0246742");
                }
                fall_power ("energy_driver") {
                    values( \
                    "0.0497641, 0.0499669, 0.0503784, 0.0512284, 0.051861, 0.0524466, 0.0532211, 0.054007", \
                    "0.0495363, 0.049621, 0.0499108, 0.0507147, 0.0514974, 0.0520632, 0.0528742, 0.0537753", \
                    "0.0489903, 0.0490129, 0.049194, 0.0498644, 0.0506155, 0.0513079, 0.052113, 0.0530447", \
                    "0.0487893, 0.0491114, 0.049299, 0.0494712, 0.0499956, 0.0506708, 0.0514494, 0.0524354", \
                    "0.0487738, 0.0489366, 0.0491149, 0.0493698, 0.0498361, 0.0502183, 0.0508438, 0.0517128", \
                    "0.0494105, 0.0495354, 0.0495623, 0.0495493, 0.049783, 0.0500345, 0.0504289, 0.0509936", \
                    "0.0504036, 0.0503124, 0.0501555, 0.0500441, 0.0500513, 0.0501987, 0.0505177, 0.0509783", \
                    "0.0516631, 0.0515226, 0.0513241, 0.0510323, 0.0509928, 0.0509641, 0.0510631, 0.0512971", \
                    "0.0547004, 0.0543737, 0.053998, 0.0534343, 0.0530687, 0.0527785, 0.0525922, 0.0525004", \
                    "0.0594279, 0.058837, 0.0581464, 0.0572735, 0.0565155, 0.0559347, 0.0553713, 0.0548889");
                }
            }
        }
    }
    cell ("swb_dice_1") {
        area : 48.7968;
        cell_leakage_power : 0.108489;
        leakage_power () {
            value : 0.0985484;
            when : "!CKP&!D&!Q";
        }
        leakage_power () {
            value : 0.0943157;
            when : "!CKP&!D&Q";
        }
        leakage_power () {
            value : 0.122777;
            when : "!CKP&D&!Q";
        }
        leakage_power () {
            value : 0.118312;
            when : "!CKP&D&Q";
        }
        leakage_power () {
            value : 0.0985491;
            when : "CKP&!D&!Q";
        }
        leakage_power () {
            value : 0.102342;
            when : "CKP&!D&Q";
        }
        leakage_power () {
            value : 0.114754;
            when : "CKP&D&!Q";
        }
        leakage_power () {
            value : 0.118313;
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
            capacitance : 0.00783678;
            rise_capacitance : 0.00777772;
            fall_capacitance : 0.00789583;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CKP") {
            direction : "input";
            clock : "true";
            capacitance : 0.0106002;
            rise_capacitance : 0.0105957;
            fall_capacitance : 0.0106047;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_input") {
                    values( \
                    "-0.00506897, -0.00508374, -0.00506304, -0.00509012, -0.00509278, -0.00509532, -0.00509735, -0.00509996, -0.00510502, -0.00511196");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.00707835, 0.00707158, 0.0070899, 0.00705499, 0.00705456, 0.00704731, 0.00704464, 0.0070419, 0.00705135, 0.00708167");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00435055;
            rise_capacitance : 0.00436238;
            fall_capacitance : 0.00433872;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "CKP";
                rise_power ("energy_input") {
                    values( \
                    "-0.000378726, -0.000432403, -0.000569162, -0.000799902, -0.000977161, -0.000940405, -0.000814758, -0.000567157, -1.97387e-06, 0.000899983");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.0133977, 0.0131759, 0.0129406, 0.0128147, 0.0127932, 0.0129044, 0.0130343, 0.0132624, 0.0137605, 0.0145362");
                }
            }
            internal_power () {
                when : "!CKP";
                rise_power ("energy_input") {
                    values( \
                    "0.0480747, 0.0480015, 0.0477965, 0.0475651, 0.0470215, 0.0464107, 0.0461618, 0.045986, 0.0459718, 0.0463278");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.0670468, 0.0668008, 0.0663402, 0.0658378, 0.0653344, 0.064882, 0.0647102, 0.064643, 0.0647628, 0.0651964");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "setup_rising";
                rise_constraint ("constraint") {
                    values( \
                    "0.369337, 0.489844, 0.582226", \
                    "0.359033, 0.469075, 0.546876", \
                    "0.507242, 0.609376, 0.683594");
                }
                fall_constraint ("constraint") {
                    values( \
                    "0.458693, 0.679102, 1.03654", \
                    "0.517676, 0.737629, 1.08333", \
                    "0.82482, 1.04688, 1.3877");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "hold_rising";
                rise_constraint ("constraint") {
                    values( \
                    "-0.0953128, -0.211523, -0.282291", \
                    "-0.222656, -0.325846, -0.385417", \
                    "-0.308756, -0.406251, -0.464844");
                }
                fall_constraint ("constraint") {
                    values( \
                    "-0.236296, -0.453662, -0.780712", \
                    "-0.43418, -0.651692, -0.97396", \
                    "-0.745425, -0.958335, -1.27832");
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
                    "0.22937, 0.252351, 0.296476, 0.338958, 0.419381, 0.533386, 0.681895, 0.976596", \
                    "0.233323, 0.256333, 0.300468, 0.342996, 0.423493, 0.537559, 0.686094, 0.980779", \
                    "0.241086, 0.264074, 0.308198, 0.350759, 0.431349, 0.545541, 0.694142, 0.988857", \
                    "0.256533, 0.279387, 0.323325, 0.365778, 0.446378, 0.560743, 0.709562, 1.00453", \
                    "0.286183, 0.308688, 0.352147, 0.394316, 0.474803, 0.589408, 0.738677, 1.03425", \
                    "0.337296, 0.359646, 0.402808, 0.444764, 0.525043, 0.639683, 0.789268, 1.08567", \
                    "0.369306, 0.392014, 0.43544, 0.477348, 0.557495, 0.672053, 0.821665, 1.11831", \
                    "0.407076, 0.429749, 0.473256, 0.51531, 0.595866, 0.710357, 0.859921, 1.15669", \
                    "0.45957, 0.482847, 0.527072, 0.569471, 0.650091, 0.764752, 0.914562, 1.21136", \
                    "0.50866, 0.533048, 0.578618, 0.621698, 0.702997, 0.81789, 0.967438, 1.26441");
                }
                rise_transition ("delay_core") {
                    values( \
                    "0.11882, 0.145031, 0.19675, 0.246508, 0.344068, 0.490189, 0.686714, 1.08553", \
                    "0.118831, 0.145109, 0.196756, 0.246548, 0.344014, 0.490209, 0.686748, 1.08551", \
                    "0.118779, 0.145126, 0.196747, 0.246543, 0.344011, 0.490211, 0.686726, 1.08553", \
                    "0.118799, 0.145132, 0.196762, 0.246574, 0.344091, 0.490222, 0.686719, 1.08553", \
                    "0.119089, 0.14524, 0.19698, 0.246749, 0.344256, 0.490316, 0.686751, 1.08552", \
                    "0.120191, 0.146079, 0.197318, 0.24699, 0.344335, 0.490364, 0.686743, 1.0855", \
                    "0.121993, 0.147761, 0.198721, 0.248062, 0.344791, 0.490451, 0.686773, 1.08549", \
                    "0.123739, 0.149113, 0.20034, 0.249463, 0.346032, 0.49131, 0.687067, 1.0855", \
                    "0.12933, 0.154154, 0.203809, 0.252156, 0.347703, 0.492782, 0.68812, 1.08601", \
                    "0.138016, 0.162006, 0.210276, 0.257524, 0.351441, 0.49438, 0.689041, 1.08649");
                }
                cell_fall ("delay_core") {
                    values( \
                    "0.307923, 0.328852, 0.364638, 0.393819, 0.439866, 0.492544, 0.548558, 0.641317", \
                    "0.31202, 0.332923, 0.368661, 0.397826, 0.44394, 0.496593, 0.552657, 0.645405", \
                    "0.319444, 0.340316, 0.376044, 0.405215, 0.451338, 0.504022, 0.560097, 0.652869", \
                    "0.333575, 0.35438, 0.390069, 0.41926, 0.465429, 0.518171, 0.574282, 0.667101", \
                    "0.364502, 0.385183, 0.420791, 0.450101, 0.496463, 0.549355, 0.605552, 0.698493", \
                    "0.440608, 0.461065, 0.496506, 0.525955, 0.572656, 0.625779, 0.682229, 0.775371", \
                    "0.506944, 0.527213, 0.562455, 0.591785, 0.638402, 0.691634, 0.748152, 0.841421", \
                    "0.601119, 0.621143, 0.655948, 0.684841, 0.731082, 0.784235, 0.840777, 0.934093", \
                    "0.762999, 0.784488, 0.820486, 0.849274, 0.895127, 0.94822, 1.00471, 1.09807", \
                    "0.950092, 0.975184, 1.016, 1.04778, 1.09741, 1.1532, 1.21137, 1.30601");
                }
                fall_transition ("delay_core") {
                    values( \
                    "0.105821, 0.118835, 0.139261, 0.154703, 0.178172, 0.207192, 0.244819, 0.322016", \
                    "0.105745, 0.119066, 0.139233, 0.154762, 0.178158, 0.207293, 0.24481, 0.321987", \
                    "0.105779, 0.119117, 0.139287, 0.154873, 0.178227, 0.207322, 0.244826, 0.321955", \
                    "0.105934, 0.119242, 0.139504, 0.15515, 0.178471, 0.207479, 0.244914, 0.321994", \
                    "0.10624, 0.119695, 0.140427, 0.155928, 0.179428, 0.208083, 0.245243, 0.322225", \
                    "0.106513, 0.120413, 0.141475, 0.157235, 0.180698, 0.209119, 0.24581, 0.322419", \
                    "0.106235, 0.12014, 0.141394, 0.157147, 0.180786, 0.209151, 0.245824, 0.322445", \
                    "0.105854, 0.119504, 0.140381, 0.156365, 0.17987, 0.208576, 0.245548, 0.322149", \
                    "0.117895, 0.129184, 0.146776, 0.160204, 0.181086, 0.208377, 0.245425, 0.322061", \
                    "0.138829, 0.150554, 0.166968, 0.178992, 0.196313, 0.219786, 0.253403, 0.326472");
                }
            }
            internal_power () {
                related_pin : "CKP";
                rise_power ("energy_core") {
                    values( \
                    "0.0521731, 0.0522506, 0.0523755, 0.0524682, 0.0525899, 0.0526814, 0.0525078, 0.0456452", \
                    "0.0521807, 0.0522585, 0.0523851, 0.0524799, 0.0526047, 0.0526997, 0.0525297, 0.0456924", \
                    "0.0520976, 0.0521745, 0.0523006, 0.0523966, 0.0525261, 0.0526263, 0.052465, 0.045687", \
                    "0.0519911, 0.0520623, 0.0521789, 0.0522699, 0.0523986, 0.0525065, 0.0523642, 0.0457198", \
                    "0.0514925, 0.0515489, 0.0516446, 0.0517233, 0.0518447, 0.0519632, 0.0518606, 0.0455131", \
                    "0.0505699, 0.0506161, 0.0506964, 0.0507647, 0.0508764, 0.0509973, 0.0509471, 0.0452658", \
                    "0.0501818, 0.0502245, 0.0502978, 0.0503606, 0.0504647, 0.0505825, 0.0505644, 0.0454813", \
                    "0.04991, 0.0499469, 0.0500117, 0.0500683, 0.0501639, 0.0502754, 0.0502926, 0.0460829", \
                    "0.0497718, 0.0498031, 0.049859, 0.0499081, 0.0499924, 0.0500944, 0.0501542, 0.0473779", \
                    "0.0499575, 0.0499843, 0.0500322, 0.0500747, 0.050149, 0.0502409, 0.0503229, 0.0489113");
                }
                fall_power ("energy_core") {
                    values( \
                    "0.0553879, 0.0554783, 0.0556241, 0.0557348, 0.0558819, 0.0560062, 0.0560947, 0.0561773", \
                    "0.0554272, 0.0555155, 0.0556632, 0.0557737, 0.0559215, 0.0560475, 0.0561367, 0.0562208", \
                    "0.05542, 0.055505, 0.0556452, 0.0557532, 0.0558988, 0.0560226, 0.0561126, 0.0561992", \
                    "0.055497, 0.0555781, 0.0557136, 0.055817, 0.0559607, 0.0560875, 0.056181, 0.056272", \
                    "0.055556, 0.05563, 0.0557556, 0.055854, 0.0559967, 0.0561271, 0.0562275, 0.0563297", \
                    "0.0556546, 0.0557137, 0.0558208, 0.0559097, 0.0560446, 0.0561808, 0.0562944, 0.0564185", \
                    "0.0559304, 0.0559821, 0.0560766, 0.0561572, 0.056286, 0.0564217, 0.0565404, 0.0566766", \
                    "0.0565764, 0.0566192, 0.0566991, 0.0567703, 0.0568881, 0.0570196, 0.0571404, 0.0572861", \
                    "0.0581613, 0.0581932, 0.0582574, 0.0583161, 0.0584194, 0.0585397, 0.058657, 0.0588079", \
                    "0.0605571, 0.0605803, 0.0606275, 0.0606741, 0.0607587, 0.0608627, 0.0609713, 0.061119");
                }
            }
        }
    }
}
