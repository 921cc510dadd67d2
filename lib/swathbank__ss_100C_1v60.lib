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
        area : 42.5408;
        cell_leakage_power : 0.0960103;
        leakage_power () {
            value : 0.0949653;
            when : "!CKP&!D&!Q";
        }
        leakage_power () {
            value : 0.093155;
            when : "!CKP&!D&Q";
        }
        leakage_power () {
            value : 0.0993874;
            when : "!CKP&D&!Q";
        }
        leakage_power () {
            value : 0.0965333;
            when : "!CKP&D&Q";
        }
        leakage_power () {
            value : 0.0949654;
            when : "CKP&!D&!Q";
        }
        leakage_power () {
            value : 0.0937426;
            when : "CKP&!D&Q";
        }
        leakage_power () {
            value : 0.0988002;
            when : "CKP&D&!Q";
        }
        leakage_power () {
            value : 0.0965333;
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
            capacitance : 0.00949322;
            rise_capacitance : 0.00943925;
            fall_capacitance : 0.00954719;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CKP") {
            direction : "input";
            clock : "true";
            capacitance : 0.00956847;
            rise_capacitance : 0.00956362;
            fall_capacitance : 0.00957331;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_input") {
                    values( \
                    "0.000240828, 0.000234155, 0.000232757, 0.00022501, 0.000224224, 0.000221753, 0.000219595, 0.000216701, 0.000210248, 0.0002019");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.00143942, 0.00145039, 0.00143268, 0.00143427, 0.00143429, 0.00142855, 0.00142373, 0.00141718, 0.00140386, 0.00140084");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00515219;
            rise_capacitance : 0.00514832;
            fall_capacitance : 0.00515605;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "CKP";
                rise_power ("energy_input") {
                    values( \
                    "-0.00101616, -0.00108614, -0.00117542, -0.00129395, -0.00147487, -0.00157627, -0.00160623, -0.00159845, -0.00153721, -0.00139954");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.010702, 0.0105635, 0.0103775, 0.0102361, 0.0101415, 0.0100988, 0.010095, 0.010109, 0.010168, 0.0102812");
                }
            }
            internal_power () {
                when : "!CKP";
                rise_power ("energy_input") {
                    values( \
                    "0.0382624, 0.0382414, 0.0382032, 0.038059, 0.0377851, 0.0372387, 0.0369557, 0.036681, 0.0363755, 0.036186");
                }
                fall_power ("energy_input") {
                    values( \
                    "0.048211, 0.04813, 0.0479796, 0.0477919, 0.0475622, 0.0473054, 0.0471537, 0.0469746, 0.0467436, 0.0465807");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "setup_rising";
                rise_constraint ("constraint") {
                    values( \
                    "0.601662, 0.776514, 1.01007", \
                    "0.556641, 0.730467, 0.947918", \
                    "0.793944, 0.958335, 1.15527");
                }
                fall_constraint ("constraint") {
                    values( \
                    "0.730732, 0.974121, 1.43792", \
                    "0.743115, 0.984699, 1.44792", \
                    "1.15563, 1.40104, 1.83887");
                }
            }
            timing () {
                related_pin : "CKP";
                timing_type : "hold_rising";
                rise_constraint ("constraint") {
                    values( \
                    "-0.158855, -0.328418, -0.538118", \
                    "-0.317285, -0.479817, -0.656251", \
                    "-0.520474, -0.677084, -0.847656");
                }
                fall_constraint ("constraint") {
                    values( \
                    "-0.345509, -0.587256, -1.02331", \
                    "-0.56499, -0.805663, -1.24479", \
                    "-0.957144, -1.20313, -1.62695");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.016893;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CKP";
                timing_type : "rising_edge";
                cell_rise ("delay_core") {
                    values( \
                    "0.352212, 0.39015, 0.462144, 0.530977, 0.662708, 0.852704, 1.10208, 1.5977", \
                    "0.356244, 0.394197, 0.466237, 0.535095, 0.666857, 0.856859, 1.10622, 1.60181", \
                    "0.364019, 0.402028, 0.474102, 0.542999, 0.674802, 0.864829, 1.11419, 1.60975", \
                    "0.379526, 0.417446, 0.489484, 0.558393, 0.690257, 0.880386, 1.12985, 1.62548", \
                    "0.411448, 0.449095, 0.520769, 0.589491, 0.721316, 0.911651, 1.1614, 1.65743", \
                    "0.474314, 0.511551, 0.582714, 0.651182, 0.782936, 0.973584, 1.22388, 1.72076", \
                    "0.522439, 0.559558, 0.630538, 0.698891, 0.830566, 1.02128, 1.27179, 1.76909", \
                    "0.584678, 0.621835, 0.692701, 0.760927, 0.892467, 1.08315, 1.33377, 1.83144", \
                    "0.681883, 0.719441, 0.790762, 0.859284, 0.990886, 1.18144, 1.43206, 1.93001", \
                    "0.790006, 0.828228, 0.900215, 0.968958, 1.10097, 1.29202, 1.54267, 2.04068");
                }
                rise_transition ("delay_core") {
                    values( \
                    "0.164211, 0.205997, 0.2889, 0.37012, 0.530891, 0.772954, 1.09809, 1.75397", \
                    "0.164241, 0.206052, 0.288857, 0.370126, 0.530867, 0.772966, 1.09808, 1.75391", \
                    "0.16427, 0.206064, 0.288893, 0.370133, 0.530867, 0.772948, 1.09809, 1.75398", \
                    "0.164298, 0.2061, 0.288963, 0.370166, 0.530882, 0.772925, 1.09807, 1.75395", \
                    "0.16438, 0.206236, 0.289038, 0.370264, 0.530937, 0.772969, 1.09808, 1.75398", \
                    "0.16463, 0.206485, 0.289311, 0.370481, 0.531122, 0.773033, 1.09808, 1.75399", \
                    "0.164996, 0.206753, 0.289493, 0.370622, 0.53121, 0.773063, 1.09807, 1.75395", \
                    "0.166649, 0.208073, 0.290169, 0.371058, 0.531371, 0.773152, 1.0981, 1.75392", \
                    "0.170019, 0.21112, 0.293067, 0.373411, 0.532862, 0.773862, 1.09824, 1.75391", \
                    "0.175604, 0.216127, 0.296957, 0.376723, 0.535615, 0.775827, 1.09957, 1.75427");
                }
                cell_fall ("delay_core") {
                    values( \
                    "0.474244, 0.505386, 0.557624, 0.599317, 0.664661, 0.74222, 0.829163, 0.979433", \
                    "0.478913, 0.510076, 0.562339, 0.603997, 0.669297, 0.746839, 0.833792, 0.984067", \
                    "0.48743, 0.518606, 0.570835, 0.612477, 0.677767, 0.755274, 0.842211, 0.992513", \
                    "0.503384, 0.534552, 0.58677, 0.628399, 0.693649, 0.771167, 0.85809, 1.00843", \
                    "0.536525, 0.567657, 0.619866, 0.661505, 0.726799, 0.804348, 0.89132, 1.04173", \
                    "0.613232, 0.644216, 0.696405, 0.738201, 0.803738, 0.881514, 0.968618, 1.11924", \
                    "0.681347, 0.712252, 0.76444, 0.806331, 0.872046, 0.94999, 1.03722, 1.18798", \
                    "0.781958, 0.812814, 0.865002, 0.906961, 0.972774, 1.05087, 1.13825, 1.28917", \
                    "0.965053, 0.99592, 1.04807, 1.08992, 1.15573, 1.2339, 1.32141, 1.4725", \
                    "1.2005, 1.23332, 1.28697, 1.32913, 1.39515, 1.47349, 1.56117, 1.71249");
                }
                fall_transition ("delay_core") {
                    values( \
                    "0.1461, 0.165954, 0.195238, 0.217986, 0.256213, 0.308304, 0.378952, 0.525077", \
                    "0.14622, 0.166073, 0.195339, 0.218084, 0.256141, 0.308341, 0.378904, 0.525072", \
                    "0.146376, 0.166172, 0.19538, 0.218052, 0.256116, 0.308259, 0.3789, 0.525056", \
                    "0.146557, 0.1663, 0.19547, 0.218085, 0.25617, 0.3082, 0.378882, 0.525038", \
                    "0.146712, 0.166541, 0.195742, 0.218392, 0.256292, 0.308378, 0.37893, 0.525014", \
                    "0.147015, 0.16698, 0.196392, 0.219034, 0.256993, 0.308699, 0.379142, 0.525075", \
                    "0.14734, 0.167412, 0.196931, 0.219575, 0.257442, 0.308964, 0.379262, 0.525091", \
                    "0.148024, 0.168151, 0.197681, 0.220287, 0.257866, 0.309258, 0.379281, 0.525098", \
                    "0.149595, 0.169565, 0.198731, 0.221119, 0.258228, 0.309401, 0.379367, 0.525043", \
                    "0.164462, 0.182091, 0.207494, 0.227319, 0.261484, 0.310922, 0.380358, 0.525594");
                }
            }
            internal_power () {
                related_pin : "CKP";
                rise_power ("energy_core") {
                    values( \
                    "0.0310793, 0.0311445, 0.0312433, 0.031314, 0.0313985, 0.0311403, 0.027336, -0.0024875", \
                    "0.031113, 0.0311786, 0.0312787, 0.03135, 0.0314352, 0.0311802, 0.0273927, -0.00244064", \
                    "0.0311, 0.0311669, 0.0312672, 0.0313396, 0.031426, 0.0311772, 0.0274235, -0.00242357", \
                    "0.0310916, 0.0311564, 0.0312562, 0.0313284, 0.0314171, 0.0311836, 0.027506, -0.00235073", \
                    "0.0309883, 0.0310477, 0.0311393, 0.0312073, 0.0312954, 0.0310888, 0.0275619, -0.00228337", \
                    "0.0307213, 0.0307726, 0.0308535, 0.030916, 0.0310036, 0.0308461, 0.0276225, -0.00202562", \
                    "0.030565, 0.0306135, 0.0306901, 0.03075, 0.0308365, 0.0307132, 0.0277464, -0.00150869", \
                    "0.0304192, 0.0304646, 0.0305369, 0.0305938, 0.0306779, 0.0305995, 0.0280327, -0.000189949", \
                    "0.030297, 0.0303387, 0.0304048, 0.0304571, 0.0305373, 0.0305248, 0.0286938, 0.00351107", \
                    "0.0302468, 0.0302841, 0.0303443, 0.0303923, 0.030468, 0.0305083, 0.0294732, 0.00958353");
                }
                fall_power ("energy_core") {
                    values( \
                    "0.0327404, 0.0328025, 0.032893, 0.032957, 0.0330359, 0.0330981, 0.0331402, 0.0331731", \
                    "0.0327556, 0.0328169, 0.0329089, 0.0329721, 0.0330503, 0.0331126, 0.0331544, 0.0331876", \
                    "0.0326965, 0.032756, 0.0328476, 0.0329098, 0.0329875, 0.0330489, 0.0330902, 0.0331237", \
                    "0.0326399, 0.0327001, 0.0327909, 0.0328539, 0.0329324, 0.0329946, 0.0330371, 0.0330722", \
                    "0.0325294, 0.0325872, 0.032675, 0.0327362, 0.0328152, 0.0328795, 0.0329241, 0.0329643", \
                    "0.0323778, 0.0324283, 0.0325094, 0.0325695, 0.0326501, 0.0327199, 0.0327714, 0.0328201", \
                    "0.0323029, 0.0323488, 0.0324232, 0.0324807, 0.0325621, 0.0326364, 0.0326929, 0.0327484", \
                    "0.0322569, 0.0322973, 0.0323654, 0.0324206, 0.0325018, 0.03258, 0.0326425, 0.0327064", \
                    "0.0323166, 0.0323507, 0.0324104, 0.0324604, 0.0325384, 0.0326189, 0.0326877, 0.0327629", \
                    "0.0325855, 0.0326131, 0.0326627, 0.0327067, 0.0327782, 0.0328565, 0.0329277, 0.0330112");
                }
            }
        }
    }
}
