library ("stated_case") {
    cell ("ibrel_edfrtp_1") {
        pin ("DE") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    index_2("0.0200000, 0.6000000, 1.6000000");
                    values("0.1500000, 0.3100000, 0.4100000", \
                        "0.0500000, 0.1900000, 0.2700000", \
                        "0.0400000, 0.1700000, 0.2400000");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    index_2("0.0200000, 0.6000000, 1.6000000");
                    values("0.2000000, 0.4500000, 0.8300000", \
                        "0.0900000, 0.3300000, 0.7500000", \
                        "0.0200000, 0.2600000, 0.6700000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    index_2("0.0200000, 0.6000000, 1.6000000");
                    values("-0.0900000, -0.2000000, -0.2700000", \
                        "-0.0300000, -0.1400000, -0.2000000", \
                        "-0.0300000, -0.1300000, -0.1900000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0005000, 0.0025000");
                    values("0.0500000, 0.1500000", \
                        "0.1000000, 0.2000000");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    index_2("0.0200000, 0.6000000, 1.6000000");
                    values("0.1000000, 0.2000000, 0.3000000", \
                        "0.0100000, -0.0165000, 0.0300000", \
                        "0.0700000, 0.0800000, 0.0900000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000, 0.5000000, 1.5000000");
                    values("0.2000000, 0.3000000, 0.5000000");
                }
            }
        }
    }
    cell ("ibrel_edfbbp_1") {
        pin ("DE") {
            direction : "input";
        }
    }
}
