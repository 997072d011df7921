* strobe_pads: DQS termination, one per byte lane
.subckt strobe_pads dqs_t dqs_c vddq vdd vss
Xterm_t dqs_t vddq vdd vss rx_term
Xterm_c dqs_c vddq vdd vss rx_term
.ends strobe_pads
