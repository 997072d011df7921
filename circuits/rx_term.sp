* rx_term: 60 ohm pad termination to vddq
.subckt rx_term pad vddq vdd vss
* 8 x 480 ohm in parallel, 4u wide each: 0.37 mA/um at the 12 mA low level
Xterm vddq pad vss rppd w=4u l=7.14u m=8
Cw_pad pad vss 5f
.ends rx_term
