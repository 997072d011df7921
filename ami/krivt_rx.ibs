[IBIS Ver]      5.0
[File Name]     krivt_rx.ibs
[File Rev]      1.0
[Source]        KRIVT receiver model and channel model, typ, min and max at the typical, slow and fast corners
[Notes]
The receiver's termination and pad and the far-end driver are those of the project's channel
model. Min is the slow corner (1.14 V, 100 C) and max the fast corner (1.26 V, 0 C).
|
|************************************************************************
| Receiver
|************************************************************************
|
[Component]     krivt_rx
[Manufacturer]  KRIVT
|
| Package as in the channel model: 1.5 nH and 0.3 pF at the ball, no series resistance
[Package]
|variable  typ       min       max
R_pkg      0.0       NA        NA
L_pkg      1.5nH     NA        NA
C_pkg      0.3pF     NA        NA
|
[Pin]   signal_name   model_name      R_pin   L_pin   C_pin
DQ      dq            krivt_rx_dq
VDDQ    vddq          POWER
VSS     vss           GND
|
[Model]         krivt_rx_dq
Model_type      Input
Polarity        Non-Inverting
|
| Vinl and Vinh lie 30 mV either side of VREF (0.70 VDDQ), half the specification's 60 mV eye height.
Vinl = 0.81V
Vinh = 0.87V
|
| C_comp is the channel model's 200 fF of pad and ESD (the benches' Cpad) plus rx_term's own
| 18.4, 18.5 and 18.4 fF (its 5 fF wire load and the rppd bodies) from an ac run of the rx_term
| subcircuit at each corner.
|          typ       min       max
C_comp     218.4fF   218.5fF   218.4fF
|
[Temperature Range]   27        100       0
[Voltage Range]       1.2V      1.14V     1.26V
|
| The 60 ohm termination to VDDQ, as the model's term_ohm takes it from the slicer bench at each
| corner: 60.03, 66.58 and 54.08 ohm. The table voltage is VDDQ less the pad voltage.
[POWER Clamp]
|voltage   I(typ)      I(min)      I(max)
-1.26V     20.99mA     18.92mA     23.30mA
-0.60V     9.995mA     9.011mA     11.10mA
0.0V       0.0mA       0.0mA       0.0mA
0.60V      -9.995mA    -9.011mA    -11.10mA
1.26V      -20.99mA    -18.92mA    -23.30mA
2.52V      -41.98mA    -37.85mA    -46.60mA
|
[GND Clamp]
|voltage   I(typ)      I(min)      I(max)
-1.26V     0.0mA       0.0mA       0.0mA
0.0V       0.0mA       0.0mA       0.0mA
2.52V      0.0mA       0.0mA       0.0mA
|
[Algorithmic Model]
Executable Linux_gcc_64 krivt_rx.so krivt_rx.ami
[End Algorithmic Model]
|
|************************************************************************
| Far-end driver of the channel model
|************************************************************************
|
[Component]     krivt_far_end
[Manufacturer]  KRIVT
|
| The far end's package is the same as the receiver's.
[Package]
|variable  typ       min       max
R_pkg      0.0       NA        NA
L_pkg      1.5nH     NA        NA
C_pkg      0.3pF     NA        NA
|
[Pin]   signal_name   model_name      R_pin   L_pin   C_pin
DQ      dq            pod40_driver
VDDQ    vddq          POWER
VSS     vss           GND
|
[Model]         pod40_driver
Model_type      Output
Polarity        Non-Inverting
Vmeas = 0.84V
Vref  = 1.2V
Rref  = 60
Cref  = 0pF
|
| The channel model's pad at the far end, 200 fF
|          typ       min       max
C_comp     200fF     200fF     200fF
|
[Temperature Range]   27        100       0
[Voltage Range]       1.2V      1.14V     1.26V
|
| 40 ohm both ways, the channel model's DRIVER_OHMS
[Pulldown]
|voltage   I(typ)      I(min)      I(max)
-1.26V     -31.50mA    -31.50mA    -31.50mA
0.0V       0.0mA       0.0mA       0.0mA
1.26V      31.50mA     31.50mA     31.50mA
2.52V      63.00mA     63.00mA     63.00mA
|
[Pullup]
|voltage   I(typ)      I(min)      I(max)
-1.26V     31.50mA     31.50mA     31.50mA
0.0V       0.0mA       0.0mA       0.0mA
1.26V      -31.50mA    -31.50mA    -31.50mA
2.52V      -63.00mA    -63.00mA    -63.00mA
|
| The channel model's source edges are linear over 100 ps, so 20 to 80% takes 60 ps. The swing
| into the 60 ohm load is 0.6 VDDQ.
[Ramp]
|variable  typ           min           max
dV/dt_r    0.432/60ps    0.410/60ps    0.454/60ps
dV/dt_f    0.432/60ps    0.410/60ps    0.454/60ps
R_load = 60
|
[End]
