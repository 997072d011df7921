* vref_gen: 0.70 vddq reference divider
.subckt vref_gen vddq vref vdd vss
* ten identical 2 kohm units, 3 above and 7 below, so the ratio holds over R corners
Xtop1 vddq top1 vss rppd w=2u l=15.16u
Xtop2 top1 top2 vss rppd w=2u l=15.16u
Xtop3 top2 vref vss rppd w=2u l=15.16u
Xbottom1 vref bottom1 vss rppd w=2u l=15.16u
Xbottom2 bottom1 bottom2 vss rppd w=2u l=15.16u
Xbottom3 bottom2 bottom3 vss rppd w=2u l=15.16u
Xbottom4 bottom3 bottom4 vss rppd w=2u l=15.16u
Xbottom5 bottom4 bottom5 vss rppd w=2u l=15.16u
Xbottom6 bottom5 bottom6 vss rppd w=2u l=15.16u
Xbottom7 bottom6 vss vss rppd w=2u l=15.16u

* decoupling, two 50u x 50u plates
Xdecouple1 vref vss cap_cmim w=50u l=50u
Xdecouple2 vref vss cap_cmim w=50u l=50u
Cw_vref vref vss 20f
.ends vref_gen
