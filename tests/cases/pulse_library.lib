/* The CLK pin of swb_bank6 with its pulse group, as the characteriser writes it; HIGH and LOW are the widths at the second transition. */
library ("pulse_case") {
    time_unit : "1ns";
    lu_table_template ("pulse_bank") {
        variable_1 : "related_pin_transition";
        index_1("0.02, 0.2");
    }
    cell ("swb_bank6") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("pulse_bank") {
                    values( \
                    "0.25, HIGH");
                }
                fall_constraint ("pulse_bank") {
                    values( \
                    "0.27, LOW");
                }
            }
        }
    }
}
