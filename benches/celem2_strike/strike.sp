whf_celem2_1 single-node strike
* Run from the run folder that run.py fills (.spiceinit, whf_celem2_1.cir).

* Load typical models
.lib cornerMOSlv.lib mos_tt
.include whf_celem2_1.cir
.temp 25

* Case settings, rewritten by run.py
.param vdd=1.2
.param a0=1.2
.param b0=1.2
.param a1=1.2
.param b1=1.2
.param tstrike=1n
.param taurise=5p
.param taufall=50p
.param qcn=500f
.param qcnb=0
.param qy=0
.param pcn=1
.param pcnb=-1
.param py=-1

* Supply and inputs, one input moves at 200 ps for the held states
VDD vdd 0 {vdd}
VA a 0 PWL(0 {a0} 200p {a0} 220p {a1})
VB b 0 PWL(0 {b0} 200p {b0} 220p {b1})

* Cell and 5 fF load on Y
X1 a b y vdd 0 whf_celem2_1
CL y 0 5f

* Double-exponential strikes, each through a 0 V sense source
* A positive polarity pushes current into the node.
BCN 0 scn I={pcn*qcn/(taufall-taurise)*(exp(-max(time-tstrike,0)/taufall)-exp(-max(time-tstrike,0)/taurise))}
VSCN scn x1.cn 0
BCNB 0 scnb I={pcnb*qcnb/(taufall-taurise)*(exp(-max(time-tstrike,0)/taufall)-exp(-max(time-tstrike,0)/taurise))}
VSCNB scnb x1.cnb 0
BY 0 sy I={py*qy/(taufall-taurise)*(exp(-max(time-tstrike,0)/taufall)-exp(-max(time-tstrike,0)/taurise))}
VSY sy y 0

* Run 6 ns past the strike with a 1 ps step cap
.tran 1p 7n 0 1p

* Measure injected charge and peak current
.meas tran qcn_integ INTEG i(VSCN) from=0 to=7n
.meas tran qcnb_integ INTEG i(VSCNB) from=0 to=7n
.meas tran qy_integ INTEG i(VSY) from=0 to=7n
.meas tran icn_peak MAX i(VSCN) from=0 to=7n
.meas tran icn_low MIN i(VSCN) from=0 to=7n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata strike_wave.txt v(y) v(x1.cn) v(x1.cnb)
.endc

.end
