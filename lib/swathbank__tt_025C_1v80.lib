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
                    "0.341538, 0.459229, 0.55135", \
                    "0.342334, 0.44759, 0.520834", \
                    "0.49401, 0.593751, 0.663086");
                }
                fall_constraint ("constraint") {
                    values( \
                    "0.403094, 0.626221, 0.970376", \
                    "0.49541, 0.712564, 1.05208", \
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
