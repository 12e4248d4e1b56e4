/* Crafted liberty fragment (written for this test): one flop with known setup/hold tables. */
library (crafted) {
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("CLK") {
            timing () {
                rise_constraint ("x") {
                    values("0.5, 4.1, 8.3");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            timing () {
                rise_constraint ("c") {
                    values("0.30, 1.7, 2.9", \
                           "0.40, 1.8, 3.0");
                }
                fall_constraint ("c") {
                    values("0.12, 0.9, 1.5");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                rise_constraint ("c") {
                    values("-0.10, -1.4, -2.4");
                }
                fall_constraint ("c") {
                    values("-0.05, -0.8, -1.3");
                }
                related_pin : "CLK";
                timing_type : "hold_rising";
            }
        }
    }
    cell ("other") { }
}
