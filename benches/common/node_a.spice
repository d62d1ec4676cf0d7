* Comparator harness on a model of node a in calibrate mode

* Bias cell from 1 uA, sinks into resistor loads, vrep buffered
Iref vdd ibias 1u
Xbias vdd 0 ibias ib_ota ib_dac ib_st2 vcm vrep vocm bias
Rota vdd ib_ota 300k
Rdac vdd ib_dac 300k
Rst2 vdd ib_st2 300k
Erep vr 0 vrep 0 1

* Differential input v(dif) around vrep
Bsp sp 0 v = v(vr) + v(dif) / 2
Bsn sn 0 v = v(vr) - v(dif) / 2

* OTA output at node a from ota_block at tt_1v80_27c: 146 MOhm and 11.7 fF on each side, and the
* common-mode loop, 275 kOhm on each side with a pole at 8.0 MHz
Rop sp inp 146meg
Ron sn inn 146meg
Cop inp 0 11.7f
Con inn 0 11.7f
Bcm cms 0 v = (v(inp) + v(inn)) / 2
Rcm cms cmf 1k
Ccm cmf 0 19.9p
Gcmp 0 inp vr cmf {1/275k}
Gcmn 0 inn vr cmf {1/275k}

* Wire of node a, and R_S into the open output chopper
Cwp inp 0 15f
Cwn inn 0 15f
Rsp inp bp 250k
Rsn inn bn 250k
Cbp bp 0 10f
Cbn bn 0 10f

* Comparator on its own supply, loaded by the top's output buffer
Vcmp vddc vdd 0
Xcmp vddc 0 inp inn clkcmp out comparator
Xbufout out 0 0 vdd vdd cmpout sky130_fd_sc_hd__buf_2
