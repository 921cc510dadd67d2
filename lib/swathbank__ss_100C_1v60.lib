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
            capacitance : 0.0281031;
            rise_capacitance : 0.0280361;
            fall_capacitance : 0.0281701;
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
                    "0.0198888, 0.0216277, 0.0245088, 0.0299304, 0.0369859, 0.0456669, 0.0585022, 0.0798529", \
                    "0.0246143, 0.0266459, 0.0293178, 0.0348885, 0.0418168, 0.0506113, 0.0635925, 0.0850206", \
                    "0.0345167, 0.0363423, 0.039121, 0.0446658, 0.0518262, 0.0605584, 0.0735952, 0.0950803", \
                    "0.050403, 0.0532712, 0.0573479, 0.0641254, 0.0715398, 0.0802875, 0.0933279, 0.114898", \
                    "0.0734961, 0.0781449, 0.0844384, 0.0949396, 0.106391, 0.118302, 0.133213, 0.154753", \
                    "0.107163, 0.114544, 0.124385, 0.140905, 0.158852, 0.177282, 0.200073, 0.23064", \
                    "0.128684, 0.137942, 0.150272, 0.170856, 0.193168, 0.216169, 0.244528, 0.282406", \
                    "0.155225, 0.166795, 0.182219, 0.208023, 0.236115, 0.26504, 0.300672, 0.348058", \
                    "0.196839, 0.212003, 0.232177, 0.266297, 0.303637, 0.34222, 0.389734, 0.45296", \
                    "0.24477, 0.263729, 0.289201, 0.332687, 0.380522, 0.430273, 0.491847, 0.57394");
                }
                rise_transition ("delay_driver") {
                    values( \
                    "0.0147811, 0.0165835, 0.020095, 0.0270245, 0.0362844, 0.0481908, 0.0660071, 0.0957434", \
                    "0.013746, 0.016934, 0.0196283, 0.0268123, 0.0360619, 0.0482229, 0.0657895, 0.0957113", \
                    "0.0165001, 0.0182301, 0.0209634, 0.0268567, 0.0364942, 0.0479401, 0.0659519, 0.0955956", \
                    "0.0244439, 0.0258705, 0.0278922, 0.0321813, 0.0395732, 0.0497833, 0.0662345, 0.0957301", \
                    "0.0369065, 0.0400558, 0.042989, 0.0492335, 0.0556178, 0.0627728, 0.0756703, 0.100102", \
                    "0.0592035, 0.0628658, 0.06792, 0.0763443, 0.0858293, 0.095986, 0.108928, 0.127743", \
                    "0.0744917, 0.0793634, 0.0855386, 0.0961355, 0.107417, 0.11954, 0.134934, 0.15643", \
                    "0.0947442, 0.10084, 0.108857, 0.122087, 0.136398, 0.151059, 0.169484, 0.19486", \
                    "0.127919, 0.136297, 0.147322, 0.165303, 0.184504, 0.204073, 0.228043, 0.260251", \
                    "0.167275, 0.178282, 0.192779, 0.216794, 0.242399, 0.268164, 0.299485, 0.34072");
                }
                cell_fall ("delay_driver") {
                    values( \
                    "0.020684, 0.0224775, 0.025466, 0.0306489, 0.0375422, 0.0459212, 0.0583558, 0.0788853", \
                    "0.0242506, 0.026277, 0.0289633, 0.0344582, 0.0413257, 0.0498766, 0.0624057, 0.0830536", \
                    "0.0320098, 0.0340099, 0.0367781, 0.0422711, 0.0493067, 0.0578997, 0.070609, 0.0913991", \
                    "0.0431072, 0.046202, 0.0504345, 0.0575988, 0.0656056, 0.0743105, 0.08707, 0.107976", \
                    "0.0581913, 0.0628364, 0.0688814, 0.0794684, 0.0913555, 0.103819, 0.119686, 0.141683", \
                    "0.0770195, 0.0837631, 0.0929389, 0.108781, 0.126298, 0.14482, 0.168308, 0.200384", \
                    "0.0869722, 0.0953117, 0.106552, 0.125814, 0.147263, 0.169892, 0.198332, 0.237267", \
                    "0.0971074, 0.10742, 0.121348, 0.145039, 0.171467, 0.199173, 0.234093, 0.281769", \
                    "0.108132, 0.121611, 0.139629, 0.170574, 0.204902, 0.241016, 0.286334, 0.348068", \
                    "0.113945, 0.130853, 0.153693, 0.192853, 0.236433, 0.282234, 0.339786, 0.418059");
                }
                fall_transition ("delay_driver") {
                    values( \
                    "0.013087, 0.0148316, 0.0177256, 0.0236315, 0.0325099, 0.0433048, 0.0593885, 0.0863796", \
                    "0.0120317, 0.0147383, 0.0178895, 0.0242175, 0.0325168, 0.043164, 0.0593995, 0.0863607", \
                    "0.0140894, 0.0160787, 0.0188474, 0.0244053, 0.0323813, 0.0433046, 0.0594549, 0.0862474", \
                    "0.0223115, 0.0236408, 0.0262515, 0.0302945, 0.0367884, 0.0459629, 0.0602477, 0.0864269", \
                    "0.0327448, 0.0356899, 0.0397403, 0.0459156, 0.0533822, 0.0611079, 0.0723565, 0.0934664", \
                    "0.0515155, 0.0557141, 0.0612339, 0.0706568, 0.0813029, 0.0924151, 0.106591, 0.126727", \
                    "0.0650523, 0.0703014, 0.0768765, 0.0884133, 0.100711, 0.114032, 0.130974, 0.15443", \
                    "0.0830279, 0.0894089, 0.0976605, 0.111437, 0.126757, 0.142628, 0.16272, 0.190639", \
                    "0.113255, 0.121468, 0.13239, 0.150513, 0.170186, 0.190467, 0.216028, 0.251034", \
                    "0.15024, 0.160843, 0.174756, 0.198017, 0.223101, 0.248955, 0.281025, 0.324494");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_driver") {
                    values( \
                    "0.0529899, 0.0532429, 0.0536356, 0.0545303, 0.0550013, 0.0556456, 0.0564448, 0.0571929", \
                    "0.0525505, 0.0528236, 0.0531662, 0.0539919, 0.0548016, 0.0554525, 0.0562259, 0.057016", \
                    "0.0518138, 0.0520365, 0.0523743, 0.0531491, 0.0540191, 0.054742, 0.0555585, 0.0564139", \
                    "0.051509, 0.0517601, 0.0520652, 0.0525538, 0.0532384, 0.0540132, 0.0548171, 0.055754", \
                    "0.0512183, 0.0514541, 0.0517682, 0.0522427, 0.0527086, 0.0532169, 0.0539387, 0.0548284", \
                    "0.0510912, 0.0512017, 0.0513243, 0.0516279, 0.0520572, 0.0524986, 0.0530292, 0.0537084", \
                    "0.0512944, 0.0513109, 0.0513899, 0.0516008, 0.0519296, 0.0523099, 0.0527549, 0.0533525", \
                    "0.0517059, 0.0516876, 0.0517017, 0.0518537, 0.0520196, 0.0522661, 0.0526085, 0.0531133", \
                    "0.0527988, 0.052717, 0.0526742, 0.0526876, 0.0527263, 0.0528261, 0.0529909, 0.0532725", \
                    "0.0546864, 0.0545778, 0.0544314, 0.054242, 0.0541161, 0.0540444, 0.054022, 0.0540908");
                }
                fall_power ("energy_driver") {
                    values( \
                    "0.0186636, 0.0190692, 0.019521, 0.0201455, 0.0207807, 0.0212292, 0.0217451, 0.0222051", \
                    "0.0176567, 0.018047, 0.0186062, 0.0193412, 0.0200909, 0.0206969, 0.0212816, 0.021846", \
                    "0.0168173, 0.0170561, 0.0174697, 0.0182734, 0.0189775, 0.019741, 0.0204139, 0.0211421", \
                    "0.0162014, 0.0163517, 0.0165716, 0.0170633, 0.0178421, 0.0184913, 0.0192876, 0.0201269", \
                    "0.0151268, 0.0154173, 0.0156663, 0.0160332, 0.0166784, 0.0172165, 0.0179273, 0.0187998", \
                    "0.0148884, 0.0149492, 0.0150992, 0.0153098, 0.0156345, 0.016124, 0.016597, 0.0173165", \
                    "0.0149989, 0.015043, 0.0151353, 0.0154235, 0.0155937, 0.0159477, 0.0163022, 0.0168397", \
                    "0.0154508, 0.0154461, 0.0154814, 0.0156337, 0.0157028, 0.015953, 0.0161975, 0.0166405", \
                    "0.0166518, 0.0166123, 0.0165286, 0.0164903, 0.0164857, 0.0165172, 0.0166174, 0.0168381", \
                    "0.0186412, 0.0185087, 0.0183719, 0.0181747, 0.0179959, 0.0178682, 0.0177939, 0.0177669");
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
                    "0.11646, 0.119612, 0.124033, 0.131693, 0.140654, 0.150652, 0.164218, 0.184887", \
                    "0.120532, 0.123774, 0.128086, 0.13581, 0.144784, 0.154775, 0.168334, 0.189006", \
                    "0.128805, 0.131972, 0.136309, 0.144011, 0.152986, 0.162977, 0.176533, 0.19721", \
                    "0.145255, 0.14841, 0.152827, 0.160475, 0.169408, 0.179384, 0.192944, 0.213619", \
                    "0.179015, 0.182149, 0.186459, 0.194104, 0.203015, 0.212958, 0.226477, 0.247144", \
                    "0.241263, 0.244689, 0.249437, 0.257537, 0.266856, 0.277078, 0.290864, 0.311726", \
                    "0.281426, 0.285194, 0.290423, 0.29922, 0.309199, 0.320066, 0.334475, 0.355991", \
                    "0.329648, 0.334018, 0.339808, 0.349637, 0.360588, 0.372296, 0.38756, 0.409969", \
                    "0.401342, 0.406472, 0.413417, 0.424992, 0.437665, 0.450976, 0.467849, 0.491946", \
                    "0.476529, 0.482682, 0.49084, 0.504615, 0.519435, 0.534861, 0.554, 0.580434");
                }
                rise_transition ("delay_driver") {
                    values( \
                    "0.0290668, 0.0311334, 0.0344279, 0.0401772, 0.0480612, 0.0574338, 0.0715348, 0.0952569", \
                    "0.0294845, 0.0313805, 0.0344566, 0.0406449, 0.0479301, 0.0575864, 0.0716539, 0.0952069", \
                    "0.0295708, 0.0309669, 0.0345351, 0.0406054, 0.0478154, 0.0576458, 0.0716845, 0.0951177", \
                    "0.0289029, 0.0312793, 0.0343758, 0.0400834, 0.0481556, 0.0574294, 0.0715281, 0.0952872", \
                    "0.0296118, 0.0309792, 0.034616, 0.0407238, 0.0479392, 0.0577966, 0.0718194, 0.0952184", \
                    "0.0333219, 0.0354599, 0.0377973, 0.0438875, 0.0509352, 0.0602146, 0.0737439, 0.0965499", \
                    "0.0376127, 0.0403225, 0.0425936, 0.0485459, 0.0555474, 0.0642613, 0.0773568, 0.0997935", \
                    "0.0440381, 0.0463935, 0.0488943, 0.0546652, 0.061573, 0.0701877, 0.0828477, 0.104452", \
                    "0.0542994, 0.0564353, 0.0595912, 0.0656033, 0.072269, 0.0806072, 0.0924077, 0.113179", \
                    "0.0664343, 0.0688289, 0.0726474, 0.079074, 0.0862062, 0.0942443, 0.105806, 0.12511");
                }
                cell_fall ("delay_driver") {
                    values( \
                    "0.129357, 0.132674, 0.137139, 0.145312, 0.154942, 0.165851, 0.180852, 0.203852", \
                    "0.13456, 0.137771, 0.142334, 0.150419, 0.160062, 0.171006, 0.185985, 0.208989", \
                    "0.144537, 0.147861, 0.15232, 0.160483, 0.170147, 0.181059, 0.196034, 0.219038", \
                    "0.164381, 0.167603, 0.172202, 0.180274, 0.189891, 0.200812, 0.215773, 0.238773", \
                    "0.204125, 0.207428, 0.211888, 0.219989, 0.229577, 0.240407, 0.255309, 0.278272", \
                    "0.283014, 0.28618, 0.29073, 0.298753, 0.308315, 0.31914, 0.334051, 0.357022", \
                    "0.340508, 0.343895, 0.348736, 0.357212, 0.367184, 0.378361, 0.393525, 0.416699", \
                    "0.413325, 0.417126, 0.422488, 0.431709, 0.442282, 0.453996, 0.46982, 0.493722", \
                    "0.529343, 0.533907, 0.540061, 0.550673, 0.562632, 0.575466, 0.592466, 0.617531", \
                    "0.66259, 0.667954, 0.675257, 0.687586, 0.701356, 0.715966, 0.734645, 0.761405");
                }
                fall_transition ("delay_driver") {
                    values( \
                    "0.0273885, 0.0303883, 0.0332023, 0.0399016, 0.0478632, 0.058245, 0.0731013, 0.0984739", \
                    "0.0278615, 0.0296338, 0.0335855, 0.0397609, 0.0481314, 0.0579743, 0.073071, 0.0983195", \
                    "0.0273741, 0.030406, 0.0331683, 0.039779, 0.0481862, 0.0581285, 0.0732095, 0.0983791", \
                    "0.0279063, 0.0295694, 0.0335952, 0.0397958, 0.0481329, 0.0580063, 0.0730878, 0.0983588", \
                    "0.0274308, 0.0303931, 0.0332873, 0.0397396, 0.0483181, 0.0581574, 0.0732936, 0.0984149", \
                    "0.0288627, 0.030662, 0.03443, 0.0408213, 0.0486794, 0.058936, 0.0736687, 0.0989063", \
                    "0.0325903, 0.0343616, 0.0378795, 0.0436345, 0.0516606, 0.0614702, 0.0758901, 0.10038", \
                    "0.037045, 0.0398467, 0.0425848, 0.0490546, 0.0565683, 0.0662049, 0.0803236, 0.104186", \
                    "0.0459322, 0.0488121, 0.0518718, 0.0583193, 0.0656197, 0.0747174, 0.0882994, 0.111046", \
                    "0.0570164, 0.0594719, 0.0635747, 0.0703179, 0.0778075, 0.0865679, 0.0995731, 0.121175");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_driver") {
                    values( \
                    "0.0186636, 0.0190692, 0.019521, 0.0201455, 0.0207807, 0.0212292, 0.0217451, 0.0222051", \
                    "0.0176567, 0.018047, 0.0186062, 0.0193412, 0.0200909, 0.0206969, 0.0212816, 0.021846", \
                    "0.0168173, 0.0170561, 0.0174697, 0.0182734, 0.0189775, 0.019741, 0.0204139, 0.0211421", \
                    "0.0162014, 0.0163517, 0.0165716, 0.0170633, 0.0178421, 0.0184913, 0.0192876, 0.0201269", \
                    "0.0151268, 0.0154173, 0.0156663, 0.0160332, 0.0166784, 0.0172165, 0.0179273, 0.0187998", \
                    "0.0148884, 0.0149492, 0.0150992, 0.0153098, 0.0156345, 0.016124, 0.016597, 0.0173165", \
                    "0.0149989, 0.015043, 0.0151353, 0.0154235, 0.0155937, 0.0159477, 0.0163022, 0.0168397", \
                    "0.0154508, 0.0154461, 0.0154814, 0.0156337, 0.0157028, 0.015953, 0.0161975, 0.0166405", \
                    "0.0166518, 0.0166123, 0.0165286, 0.0164903, 0.0164857, 0.0165172, 0.0166174, 0.0168381", \
                    "0.0186412, 0.0185087, 0.0183719, 0.0181747, 0.0179959, 0.0178682, 0.0177939, 0.0177669");
                }
                fall_power ("energy_driver") {
                    values( \
                    "0.0529899, 0.0532429, 0.0536356, 0.0545303, 0.0550013, 0.0556456, 0.0564448, 0.0571929", \
                    "0.0525505, 0.0528236, 0.0531662, 0.0539919, 0.0548016, 0.0554525, 0.0562259, 0.057016", \
                    "0.0518138, 0.0520365, 0.0523743, 0.0531491, 0.0540191, 0.054742, 0.0555585, 0.0564139", \
                    "0.051509, 0.0517601, 0.0520652, 0.0525538, 0.0532384, 0.0540132, 0.0548171, 0.055754", \
                    "0.0512183, 0.0514541, 0.0517682, 0.0522427, 0.0527086, 0.0532169, 0.0539387, 0.0548284", \
                    "0.0510912, 0.0512017, 0.0513243, 0.0516279, 0.0520572, 0.0524986, 0.0530292, 0.0537084", \
                    "0.0512944, 0.0513109, 0.0513899, 0.0516008, 0.0519296, 0.0523099, 0.0527549, 0.0533525", \
                    "0.0517059, 0.0516876, 0.0517017, 0.0518537, 0.0520196, 0.0522661, 0.0526085, 0.0531133", \
                    "0.0527988, 0.052717, 0.0526742, 0.0526876, 0.0527263, 0.0528261, 0.0529909, 0.0532725", \
                    "0.0546864, 0.0545778, 0.0544314, 0.054242, 0.0541161, 0.0540444, 0.054022, 0.0540908");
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
            capacitance : 0.0102931;
            rise_capacitance : 0.0102381;
            fall_capacitance : 0.0103481;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CKP") {
            direction : "input";
            clock : "true";
            capacitance : 0.010407;
            rise_capacitance : 0.0104017;
            fall_capacitance : 0.0104124;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_input") {
                    values( \
                    "0.000274591, 0.000264155, 0.00026353, 0.000249488, 0.000249888, 0.000247622, 0.000245789, 0.000242758, 0.000235922, 0.000227804");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.0014471, 0.00144089, 0.00143678, 0.00143205, 0.00143013, 0.00143056, 0.00142261, 0.00141365, 0.00142452, 0.00143882");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("pulse") {
                    values( \
                    "0.311815, 0.468749, 0.775226");
                }
                fall_constraint ("pulse") {
                    values( \
                    "0.478319, 0.484374, 0.685708");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00628231;
            rise_capacitance : 0.00627237;
            fall_capacitance : 0.00629225;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "CKP";
                rise_power ("energy_input") {
                    values( \
                    "-0.00095896, -0.00105054, -0.00115822, -0.00134245, -0.00163576, -0.00173202, -0.00169922, -0.00158434, -0.00128376, -0.000768098");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.0137964, 0.0135737, 0.0133005, 0.0131266, 0.0130318, 0.0130549, 0.013115, 0.0132381, 0.0135302, 0.014001");
                }
            }
            internal_power () {
                when : "!CKP";
                rise_power ("energy_input") {
                    values( \
                    "0.0425477, 0.0425181, 0.0424331, 0.0421879, 0.0416856, 0.0410871, 0.0408145, 0.0405952, 0.0404441, 0.0405323");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.0566612, 0.0565356, 0.056308, 0.0560611, 0.0558078, 0.0555553, 0.0554315, 0.0553187, 0.0552788, 0.0554164");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "setup_rising";
                rise_constraint ("constraint") {
                    values( \
                    "0.542092, 0.693018, 0.860106", \
                    "0.484277, 0.630207, 0.786459", \
                    "0.648388, 0.786459, 0.929688");
                }
                fall_constraint ("constraint") {
                    values( \
                    "0.62549, 0.857227, 1.24826", \
                    "0.587256, 0.819985, 1.20833", \
                    "0.913036, 1.14063, 1.51758");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "hold_rising";
                rise_constraint ("constraint") {
                    values( \
                    "-0.113184, -0.261621, -0.410204", \
                    "-0.242139, -0.379557, -0.500001", \
                    "-0.361686, -0.494792, -0.608398");
                }
                fall_constraint ("constraint") {
                    values( \
                    "-0.256153, -0.487061, -0.842463", \
                    "-0.448096, -0.676757, -1.03125", \
                    "-0.741015, -0.968751, -1.32617");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.0169114;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CKP";
                timing_type : "rising_edge";
                cell_rise ("delay_core") {
                    values( \
                    "0.285792, 0.322175, 0.391513, 0.45819, 0.587049, 0.775307, 1.02376, 1.51852", \
                    "0.289783, 0.326206, 0.395577, 0.462266, 0.59114, 0.779384, 1.02782, 1.52255", \
                    "0.297433, 0.333855, 0.40326, 0.469989, 0.598916, 0.787193, 1.03565, 1.53037", \
                    "0.312402, 0.348651, 0.417943, 0.484698, 0.613793, 0.802291, 1.05092, 1.54581", \
                    "0.341707, 0.377543, 0.446514, 0.513293, 0.642724, 0.831785, 1.08097, 1.57648", \
                    "0.395151, 0.430702, 0.499396, 0.566123, 0.695791, 0.885421, 1.13529, 1.63172", \
                    "0.430969, 0.466475, 0.535013, 0.601642, 0.73129, 0.921057, 1.1712, 1.66809", \
                    "0.474004, 0.509638, 0.57851, 0.64513, 0.774697, 0.964501, 1.21482, 1.71213", \
                    "0.538036, 0.573779, 0.642594, 0.709401, 0.839411, 1.02942, 1.27983, 1.77751", \
                    "0.604024, 0.640122, 0.709228, 0.77611, 0.906078, 1.09627, 1.34726, 1.84513");
                }
                rise_transition ("delay_core") {
                    values( \
                    "0.155167, 0.196859, 0.27973, 0.361536, 0.524026, 0.768304, 1.09529, 1.75255", \
                    "0.155227, 0.196879, 0.279739, 0.361523, 0.524104, 0.768474, 1.09553, 1.7527", \
                    "0.155219, 0.196889, 0.279722, 0.361504, 0.524084, 0.7684, 1.09541, 1.75257", \
                    "0.155197, 0.196898, 0.279708, 0.361515, 0.524092, 0.768441, 1.09553, 1.75269", \
                    "0.155125, 0.196901, 0.279793, 0.361597, 0.524096, 0.768458, 1.09552, 1.75274", \
                    "0.155324, 0.197029, 0.279835, 0.361619, 0.524086, 0.768402, 1.09544, 1.75264", \
                    "0.156382, 0.197798, 0.280137, 0.361737, 0.524153, 0.768381, 1.09541, 1.75259", \
                    "0.157685, 0.199067, 0.281384, 0.362756, 0.524657, 0.768469, 1.09541, 1.75254", \
                    "0.159746, 0.200808, 0.283004, 0.364548, 0.526235, 0.769668, 1.09598, 1.75253", \
                    "0.16345, 0.204026, 0.28539, 0.366228, 0.527588, 0.771063, 1.09714, 1.75334");
                }
                cell_fall ("delay_core") {
                    values( \
                    "0.318331, 0.340443, 0.378293, 0.410069, 0.462476, 0.527385, 0.602964, 0.73937", \
                    "0.322924, 0.34503, 0.382913, 0.41467, 0.467046, 0.531975, 0.607534, 0.743952", \
                    "0.331304, 0.353428, 0.391318, 0.423081, 0.475452, 0.540357, 0.615918, 0.752347", \
                    "0.347475, 0.369626, 0.407531, 0.43932, 0.491708, 0.556593, 0.632168, 0.768638", \
                    "0.382503, 0.404646, 0.442639, 0.474497, 0.526988, 0.591969, 0.667598, 0.804163", \
                    "0.462097, 0.484223, 0.5224, 0.554449, 0.607199, 0.672426, 0.748199, 0.884971", \
                    "0.526896, 0.549049, 0.587273, 0.619447, 0.672311, 0.737641, 0.813517, 0.95041", \
                    "0.617031, 0.63921, 0.677525, 0.70971, 0.762633, 0.828068, 0.904019, 1.04103", \
                    "0.770325, 0.79406, 0.834213, 0.867126, 0.920589, 0.986373, 1.0626, 1.19986", \
                    "0.94741, 0.974444, 1.01897, 1.0546, 1.11108, 1.17936, 1.25747, 1.39626");
                }
                fall_transition ("delay_core") {
                    values( \
                    "0.100339, 0.116567, 0.143448, 0.166045, 0.205408, 0.259754, 0.332164, 0.48262", \
                    "0.100279, 0.116562, 0.143552, 0.166025, 0.205333, 0.25977, 0.332086, 0.482582", \
                    "0.10043, 0.116682, 0.143574, 0.166061, 0.205384, 0.259737, 0.332067, 0.482569", \
                    "0.10083, 0.117036, 0.1438, 0.166269, 0.205448, 0.25965, 0.332091, 0.482573", \
                    "0.101127, 0.117381, 0.14411, 0.166535, 0.205627, 0.259755, 0.332085, 0.482544", \
                    "0.101753, 0.118017, 0.14486, 0.167058, 0.205889, 0.259908, 0.332049, 0.482465", \
                    "0.10232, 0.118636, 0.145295, 0.167461, 0.206102, 0.259836, 0.332038, 0.482399", \
                    "0.103375, 0.11955, 0.14597, 0.167899, 0.206272, 0.259871, 0.331898, 0.482317", \
                    "0.114333, 0.129536, 0.153795, 0.17398, 0.210003, 0.261701, 0.333016, 0.48285", \
                    "0.133539, 0.148727, 0.171636, 0.190173, 0.223465, 0.272232, 0.341097, 0.487952");
                }
            }
            internal_power () {
                related_pin : "CKP";
                rise_power ("energy_core") {
                    values( \
                    "0.0317859, 0.031854, 0.0319478, 0.0320088, 0.0320753, 0.0318718, 0.0286677, 0.00104989", \
                    "0.031826, 0.031895, 0.0319905, 0.0320516, 0.0321187, 0.0319177, 0.0287258, 0.00110143", \
                    "0.0317866, 0.0318559, 0.0319526, 0.0320145, 0.0320831, 0.0318882, 0.0287288, 0.00111259", \
                    "0.0317566, 0.0318227, 0.0319168, 0.0319797, 0.0320524, 0.0318712, 0.0287801, 0.00118628", \
                    "0.031498, 0.0315576, 0.0316469, 0.0317112, 0.0317924, 0.0316432, 0.0286963, 0.0011996", \
                    "0.0311761, 0.0312308, 0.031315, 0.0313784, 0.0314664, 0.0313677, 0.0287337, 0.0017475", \
                    "0.0310141, 0.0310663, 0.0311473, 0.0312087, 0.0312973, 0.0312323, 0.028879, 0.00268017", \
                    "0.0308751, 0.0309241, 0.031001, 0.0310601, 0.0311469, 0.0311229, 0.0291788, 0.00455551", \
                    "0.0307731, 0.0308188, 0.0308899, 0.030945, 0.0310291, 0.0310571, 0.0297863, 0.00890955", \
                    "0.0307941, 0.0308359, 0.0309015, 0.0309527, 0.0310317, 0.0310951, 0.0304642, 0.0151029");
                }
                fall_power ("energy_core") {
                    values( \
                    "0.0340406, 0.034103, 0.0341853, 0.034239, 0.0342991, 0.0343431, 0.034371, 0.0343981", \
                    "0.0340628, 0.0341255, 0.0342096, 0.0342616, 0.034321, 0.0343651, 0.0343939, 0.0344209", \
                    "0.0340002, 0.0340612, 0.0341456, 0.0341965, 0.034256, 0.0343007, 0.0343292, 0.0343581", \
                    "0.033947, 0.0340086, 0.0340931, 0.0341452, 0.0342067, 0.0342531, 0.0342837, 0.0343136", \
                    "0.0338121, 0.0338695, 0.0339524, 0.0340062, 0.0340719, 0.0341238, 0.034159, 0.0341949", \
                    "0.033592, 0.0336447, 0.0337249, 0.033782, 0.0338566, 0.0339199, 0.0339661, 0.0340137", \
                    "0.0335266, 0.0335752, 0.0336527, 0.0337101, 0.0337887, 0.0338583, 0.0339109, 0.0339663", \
                    "0.033543, 0.0335874, 0.0336601, 0.0337162, 0.0337966, 0.0338715, 0.0339303, 0.0339933", \
                    "0.0338031, 0.0338417, 0.0339068, 0.0339592, 0.034038, 0.0341166, 0.0341817, 0.0342538", \
                    "0.034313, 0.0343462, 0.0344039, 0.0344514, 0.0345259, 0.034604, 0.0346724, 0.0347513");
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
            capacitance : 0.028572;
            rise_capacitance : 0.0285652;
            fall_capacitance : 0.0285787;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_bank_input") {
                    values( \
                    "0.212423, 0.203161, 0.198574");
                }
                fall_power ("energy_bank_input") {
                    values( \
                    "0.285306, 0.279303, 0.274535");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("pulse_bank") {
                    values( \
                    "0.403645, 0.416666");
                }
                fall_constraint ("pulse_bank") {
                    values( \
                    "0.41979, 0.427082");
                }
            }
        }
        bundle ("D") {
            members ("D0", "D1", "D2", "D3", "D4", "D5");
            direction : "input";
            capacitance : 0.00623587;
            rise_capacitance : 0.00623519;
            fall_capacitance : 0.00623655;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "CLK";
                rise_power ("energy_bank_input") {
                    values( \
                    "-0.0023585, -0.00297495, -0.00256217");
                }
                fall_power ("energy_bank_input") {
                    values( \
                    "0.0148327, 0.0143077, 0.0148171");
                }
            }
            internal_power () {
                when : "!CLK";
                rise_power ("energy_bank_input") {
                    values( \
                    "0.0428261, 0.0418354, 0.0408833");
                }
                fall_power ("energy_bank_input") {
                    values( \
                    "0.0548641, 0.0540754, 0.0536383");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_bank") {
                    values( \
                    "0.30677, 0.470311", \
                    "0.134375, 0.286458");
                }
                fall_constraint ("constraint_bank") {
                    values( \
                    "0.30677, 0.537499", \
                    "0.111979, 0.343749");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_bank") {
                    values( \
                    "-0.0484373, -0.179166", \
                    "0.0447916, -0.0859373");
                }
                fall_constraint ("constraint_bank") {
                    values( \
                    "-0.0968747, -0.313541", \
                    "0.0671873, -0.171875");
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
                    "0.486868, 0.720144, 1.7181", \
                    "0.561411, 0.794778, 1.79264", \
                    "0.793669, 1.02742, 2.02477");
                }
                rise_transition ("delay_bank") {
                    values( \
                    "0.157978, 0.445143, 1.75464", \
                    "0.157965, 0.445167, 1.7548", \
                    "0.157977, 0.44513, 1.7548");
                }
                cell_fall ("delay_bank") {
                    values( \
                    "0.511789, 0.631805, 0.933571", \
                    "0.584709, 0.70473, 1.00657", \
                    "0.814043, 0.93432, 1.23653");
                }
                fall_transition ("delay_bank") {
                    values( \
                    "0.103373, 0.186415, 0.483334", \
                    "0.103416, 0.186375, 0.483348", \
                    "0.103906, 0.186519, 0.483372");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_bank") {
                    values( \
                    "0.0341409, 0.0343637, 0.0346122", \
                    "0.0342028, 0.0344298, 0.0346777", \
                    "0.0345334, 0.0347693, 0.0350262");
                }
                fall_power ("energy_bank") {
                    values( \
                    "0.0315289, 0.0318218, 0.0320271", \
                    "0.0313546, 0.0316488, 0.0318568", \
                    "0.0308735, 0.0311635, 0.0313882");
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
