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
            max_capacitance : 0.0545;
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
            max_capacitance : 0.0547;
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
        area : 45.0432;
        cell_leakage_power : 0.111902;
        leakage_power () {
            value : 0.116455;
            when : "!CKP&!D&!Q";
        }
        leakage_power () {
            value : 0.123165;
            when : "!CKP&!D&Q";
        }
        leakage_power () {
            value : 0.11094;
            when : "!CKP&D&!Q";
        }
        leakage_power () {
            value : 0.0970491;
            when : "!CKP&D&Q";
        }
        leakage_power () {
            value : 0.116455;
            when : "CKP&!D&!Q";
        }
        leakage_power () {
            value : 0.114084;
            when : "CKP&!D&Q";
        }
        leakage_power () {
            value : 0.120019;
            when : "CKP&D&!Q";
        }
        leakage_power () {
            value : 0.0970491;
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
            capacitance : 0.0102929;
            rise_capacitance : 0.0102379;
            fall_capacitance : 0.0103479;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CKP") {
            direction : "input";
            clock : "true";
            capacitance : 0.010407;
            rise_capacitance : 0.0104017;
            fall_capacitance : 0.0104123;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_input") {
                    values( \
                    "0.000272815, 0.000262442, 0.000261864, 0.000247834, 0.000248237, 0.000245976, 0.000244145, 0.000241113, 0.000234279, 0.000226175");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.00144865, 0.00144249, 0.00143836, 0.00143367, 0.00143176, 0.00143219, 0.00142425, 0.00141529, 0.00142617, 0.00144046");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00628237;
            rise_capacitance : 0.00627244;
            fall_capacitance : 0.00629231;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "CKP";
                rise_power ("energy_input") {
                    values( \
                    "-0.000958701, -0.0010503, -0.00115803, -0.00134229, -0.00163556, -0.00173181, -0.00169902, -0.00158414, -0.00128355, -0.000767892");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.0137962, 0.0135734, 0.0133003, 0.0131264, 0.0130316, 0.0130547, 0.0131148, 0.0132379, 0.01353, 0.0140008");
                }
            }
            internal_power () {
                when : "!CKP";
                rise_power ("energy_input") {
                    values( \
                    "0.0425367, 0.042507, 0.0424224, 0.0421772, 0.0416749, 0.0410762, 0.0408038, 0.0405843, 0.0404334, 0.0405216");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.0566698, 0.056544, 0.0563165, 0.0560696, 0.0558163, 0.0555639, 0.0554399, 0.0553274, 0.0552875, 0.0554251");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "setup_rising";
                rise_constraint ("constraint") {
                    values( \
                    "0.542092, 0.695801, 0.860106", \
                    "0.484277, 0.630207, 0.786459", \
                    "0.652799, 0.791668, 0.936523");
                }
                fall_constraint ("constraint") {
                    values( \
                    "0.627476, 0.862793, 1.25267", \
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
                    "0.285789, 0.322173, 0.391511, 0.458187, 0.587046, 0.775304, 1.02376, 1.51852", \
                    "0.28978, 0.326203, 0.395574, 0.462263, 0.591137, 0.779381, 1.02781, 1.52254", \
                    "0.29743, 0.333852, 0.403257, 0.469986, 0.598913, 0.78719, 1.03564, 1.53037", \
                    "0.3124, 0.348648, 0.41794, 0.484695, 0.61379, 0.802288, 1.05092, 1.54581", \
                    "0.341705, 0.37754, 0.446511, 0.513291, 0.642721, 0.831783, 1.08097, 1.57647", \
                    "0.395148, 0.430699, 0.499393, 0.56612, 0.695788, 0.885417, 1.13529, 1.63172", \
                    "0.430965, 0.466471, 0.535009, 0.601638, 0.731286, 0.921053, 1.17119, 1.66808", \
                    "0.473999, 0.509633, 0.578505, 0.645126, 0.774692, 0.964496, 1.21482, 1.71212", \
                    "0.53803, 0.573773, 0.642588, 0.709395, 0.839405, 1.02942, 1.27983, 1.77751", \
                    "0.604017, 0.640114, 0.70922, 0.776102, 0.90607, 1.09627, 1.34726, 1.84512");
                }
                rise_transition ("delay_core") {
                    values( \
                    "0.155168, 0.19686, 0.279731, 0.361537, 0.524027, 0.768305, 1.09529, 1.75255", \
                    "0.155227, 0.19688, 0.27974, 0.361524, 0.524105, 0.768475, 1.09553, 1.7527", \
                    "0.15522, 0.19689, 0.279723, 0.361505, 0.524085, 0.7684, 1.09541, 1.75257", \
                    "0.155198, 0.196899, 0.279709, 0.361516, 0.524093, 0.768442, 1.09553, 1.75269", \
                    "0.155126, 0.196901, 0.279793, 0.361598, 0.524097, 0.768458, 1.09552, 1.75274", \
                    "0.155325, 0.19703, 0.279835, 0.36162, 0.524087, 0.768403, 1.09544, 1.75264", \
                    "0.156383, 0.197799, 0.280138, 0.361738, 0.524153, 0.768382, 1.09541, 1.75259", \
                    "0.157686, 0.199067, 0.281385, 0.362757, 0.524657, 0.76847, 1.09541, 1.75254", \
                    "0.159746, 0.200808, 0.283005, 0.364549, 0.526236, 0.769669, 1.09598, 1.75253", \
                    "0.163451, 0.204027, 0.285391, 0.366229, 0.527589, 0.771064, 1.09714, 1.75334");
                }
                cell_fall ("delay_core") {
                    values( \
                    "0.318324, 0.340436, 0.378286, 0.410061, 0.462468, 0.527377, 0.602956, 0.739361", \
                    "0.322918, 0.345023, 0.382906, 0.414663, 0.467038, 0.531966, 0.607525, 0.743942", \
                    "0.331297, 0.353421, 0.391311, 0.423073, 0.475444, 0.540349, 0.615909, 0.752338", \
                    "0.347469, 0.369619, 0.407524, 0.439312, 0.491701, 0.556585, 0.632159, 0.768629", \
                    "0.382497, 0.404639, 0.442632, 0.47449, 0.52698, 0.591961, 0.66759, 0.804154", \
                    "0.462092, 0.484217, 0.522393, 0.554441, 0.607192, 0.672418, 0.748191, 0.884962", \
                    "0.52689, 0.549042, 0.587265, 0.619439, 0.672303, 0.737633, 0.813508, 0.9504", \
                    "0.617024, 0.639202, 0.677517, 0.709702, 0.762625, 0.828058, 0.90401, 1.04102", \
                    "0.770316, 0.794051, 0.834203, 0.867116, 0.920579, 0.986363, 1.06259, 1.19985", \
                    "0.947398, 0.974432, 1.01896, 1.05459, 1.11107, 1.17935, 1.25746, 1.39624");
                }
                fall_transition ("delay_core") {
                    values( \
                    "0.100337, 0.116565, 0.143446, 0.166044, 0.205407, 0.259753, 0.332162, 0.482619", \
                    "0.100278, 0.116561, 0.143551, 0.166024, 0.205332, 0.259769, 0.332085, 0.48258", \
                    "0.100428, 0.11668, 0.143573, 0.166059, 0.205383, 0.259736, 0.332065, 0.482568", \
                    "0.100828, 0.117034, 0.143799, 0.166267, 0.205447, 0.25965, 0.33209, 0.482572", \
                    "0.101125, 0.117379, 0.144109, 0.166533, 0.205626, 0.259754, 0.332084, 0.482543", \
                    "0.101752, 0.118016, 0.144859, 0.167056, 0.205888, 0.259907, 0.332048, 0.482464", \
                    "0.102319, 0.118634, 0.145293, 0.16746, 0.206101, 0.259835, 0.332036, 0.482398", \
                    "0.103374, 0.119549, 0.145969, 0.167898, 0.206271, 0.25987, 0.331897, 0.482316", \
                    "0.114331, 0.129535, 0.153794, 0.173979, 0.210003, 0.2617, 0.333015, 0.482849", \
                    "0.133537, 0.148726, 0.171635, 0.190171, 0.223465, 0.272231, 0.341096, 0.487951");
                }
            }
            internal_power () {
                related_pin : "CKP";
                rise_power ("energy_core") {
                    values( \
                    "0.031786, 0.031854, 0.0319478, 0.032009, 0.0320753, 0.0318719, 0.0286675, 0.00104866", \
                    "0.0318259, 0.0318951, 0.0319905, 0.0320517, 0.0321186, 0.0319176, 0.0287255, 0.00109998", \
                    "0.0317867, 0.031856, 0.0319525, 0.0320144, 0.032083, 0.0318881, 0.0287285, 0.00111113", \
                    "0.0317565, 0.0318226, 0.0319167, 0.0319796, 0.0320523, 0.0318711, 0.0287797, 0.00118473", \
                    "0.0314979, 0.0315575, 0.0316468, 0.0317111, 0.0317925, 0.031643, 0.028696, 0.00119811", \
                    "0.0311758, 0.0312307, 0.0313149, 0.0313783, 0.0314663, 0.0313676, 0.0287334, 0.00174604", \
                    "0.0310138, 0.0310661, 0.031147, 0.0312086, 0.0312971, 0.0312321, 0.0288788, 0.00267875", \
                    "0.0308748, 0.030924, 0.0310008, 0.03106, 0.0311468, 0.0311227, 0.0291786, 0.00455414", \
                    "0.030773, 0.0308187, 0.0308898, 0.0309449, 0.031029, 0.031057, 0.0297861, 0.00890858", \
                    "0.030794, 0.0308358, 0.0309014, 0.0309526, 0.0310317, 0.031095, 0.0304641, 0.0151019");
                }
                fall_power ("energy_core") {
                    values( \
                    "0.0340401, 0.0341025, 0.0341848, 0.0342383, 0.0342987, 0.0343426, 0.0343703, 0.0343976", \
                    "0.0340623, 0.034125, 0.034209, 0.034261, 0.0343204, 0.0343646, 0.0343934, 0.0344203", \
                    "0.0339996, 0.0340606, 0.034145, 0.0341959, 0.0342554, 0.0343001, 0.0343287, 0.0343575", \
                    "0.0339464, 0.034008, 0.0340925, 0.0341446, 0.0342061, 0.0342525, 0.0342831, 0.0343131", \
                    "0.0338115, 0.033869, 0.0339518, 0.0340056, 0.0340713, 0.0341232, 0.0341585, 0.0341943", \
                    "0.0335914, 0.0336441, 0.0337243, 0.0337814, 0.033856, 0.0339195, 0.0339655, 0.0340131", \
                    "0.0335262, 0.0335748, 0.0336521, 0.0337095, 0.0337883, 0.0338579, 0.0339103, 0.0339656", \
                    "0.0335424, 0.0335868, 0.0336595, 0.0337157, 0.033796, 0.0338709, 0.0339297, 0.0339927", \
                    "0.0338025, 0.0338412, 0.0339062, 0.0339586, 0.0340374, 0.034116, 0.0341811, 0.0342534", \
                    "0.0343126, 0.0343456, 0.0344033, 0.0344508, 0.0345254, 0.0346034, 0.0346718, 0.0347507");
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
