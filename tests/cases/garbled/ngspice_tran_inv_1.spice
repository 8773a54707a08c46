* Avens logic bench: inv_1 in avens_s8, corner tt, VDD=0.5 V, 25 C, 5e-15 F per output
* Every single-input transition from every state, period 2e-07 s; levels measured 1.9999999999999997e-09 s before the end of each vector.
.option temp=25 tnom=25
.option gmin=1e-15

VDD vpwr 0 0.5
VSS vgnd 0 0
VA in_a 0 PWL(0 0 2e-07 0 2.02e-07 0.5 4e-07 0.5 4.02e-07 0)
XDUT out_y in_a vgnd vpwr vpwr vgnd avens_s8__inv_1
CLY out_y 0 5e-15
.meas tran v_y_0 FIND v(out_y) AT=1.98e-07
.meas tran v_y_1 FIND v(out_y) AT=3.98e-07
.meas tran v_y_2 FIND v(out_y) AT=5.98e-07
.control
set wr_singlescale
set wr_vecnames
tran 9.999999999999999e-10 6e-07 0 9.999999999999999e-10
wrdata wave_tt.txt v(in_a) v(out_y) i(VA) i(VDD)
.endc
.end
