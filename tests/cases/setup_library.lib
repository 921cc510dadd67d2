/* The D pin of swb_dice_1 with one setup group, as the characteriser writes it; RISE and FALL are the first entries. */
library ("setup_case") {
    time_unit : "1ns";
    lu_table_template ("constraint") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.01, 0.5");
        index_2("0.01, 0.5");
    }
    cell ("swb_dice_1") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CKP";
                timing_type : "setup_rising";
                rise_constraint ("constraint") {
                    values( \
                    "RISE, 0.6", \
                    "0.5, 0.7");
                }
                fall_constraint ("constraint") {
                    values( \
                    "FALL, 0.6", \
                    "0.5, 0.7");
                }
            }
        }
    }
}
