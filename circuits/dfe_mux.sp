* dfe_mux: one-tap loop-unrolled DFE select for one phase
.subckt dfe_mux plus minus sel retime decide force1 force0 q vdd vss

* retime flops
Xplus_flop plus_r retime plus vdd vdd vss sg13g2_dfrbpq_1
Xminus_flop minus_r retime minus vdd vdd vss sg13g2_dfrbpq_1

* force decode, static
* force1 force0 = 00 or 11 passes sel, 01 forces plus, 10 forces minus
Xmode mode force1 force0 vdd vss sg13g2_xnor2_1
Xmode_inv mode_b mode vdd vss sg13g2_inv_1
Xforce_plus force_plus_b force1 force0 vdd vss sg13g2_nand2b_1
Xforce_minus force_minus force0 force1 vdd vss sg13g2_nor2b_1

* select gate
* A pass gate rather than logic keeps the force out of both timed paths: sel, which closes
* the DFE loop, sees one pass gate and the mux select, and the retimed decisions see one mux.
XNpass sel_int mode sel vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPpass sel_int mode_b sel vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPforce sel_int force_plus_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNforce sel_int force_minus vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* select by the other phase's decision
* Transmission gates rather than the kit mux, which took about 280 ps at slow with the decision
* flop's slow sel edge. With the retime flop's clock-to-q and the decision flop's setup that
* overran the half period from retime to decide, and the DFE loop's UI, at slow.
Xsel_inv sel_b sel_int vdd vss sg13g2_inv_2
XNplus next sel_int plus_r vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPplus next sel_b plus_r vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNminus next sel_b minus_r vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPminus next sel_int minus_r vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* decision flop
* q drives the other phase's sel and the deserializer, about 10 fF
Xdecision q decide next vdd vdd vss sg13g2_dfrbpq_2

Cw_sel_int sel_int vss 1f
Cw_sel_b sel_b vss 1f
Cw_next next vss 1f
Cw_q q vss 5f
.ends
