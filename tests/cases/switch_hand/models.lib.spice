* fake binned nfet_01v8 for the parser tests of dufpal.switch_hand

.lib tt
.option scale=1.0u
.param corner_factor = 1 mc_switch = 0
.param sw_polycd = {0.0+corner_factor*0.0} + mc_switch*agauss(0,1.5e-09,1)
.param sw_vth0_shift = {0.02*corner_factor} ; a tt shift of 20 mV

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_shift+3e-3*mc_switch*agauss(0,1.0,1)/sqrt(l*w*mult)}
msky130_fd_pr__nfet_01v8 d g s b fake_model l = {l} w = {w} nf = {nf}
* + mulu0 = 1
+ delvto = {swx_vth}

* short bin, u0 in m^2/Vs with size terms in m
.model fake_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5 binunit = 2
+ toxe = 4E-9 lint = {1E-8-sw_polycd} wint = 2E-8
+ vth0 = 0.5 lvth0 = -1E-8 wvth0 = 0 pvth0 = 0
+ u0 = 0.03 lu0 = 0 wu0 = 3E-9 pu0 = 0

* long bin, u0 in cm^2/Vs
.model fake_model.2 nmos
+ level = 54 lmin = 1E-6 lmax = 1E-5 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
+ toxe = 4E-9 lint = 1E-8 wint = 2E-8
+ vth0 = 0.45 u0 = 400
.ends sky130_fd_pr__nfet_01v8
.endl tt

.lib missing
.include no_such_models.spice
.endl missing

.lib garbled
.option scale=1.0u
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1
msky130_fd_pr__nfet_01v8 d g s b fake_model l = {l} w = {w} nf = {nf}
.model fake_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 1E-6
+ toxe = 4E-9 lint = 1E-8 wint = 2E-8
+ vth0 = {0.5 +* 0.1} u0 = 0.03
.ends sky130_fd_pr__nfet_01v8
.endl garbled
