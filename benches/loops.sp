* OTA loop gains in each clock phase

* include the OTAs, which are no cells of their own
.include cells/ota_sh.spice
.include cells/ota_hpf.spice
.include cells/ota_lpf.spice

* Switches stand in their on or off state, so each phase is a fixed capacitor network, and the HPF
* OTA's chopper stands in state A. The summing nodes and the common-mode control node reach their DC
* level through 1e18 H chokes, which are shorts at DC and open circuits from 10 mHz up. The choke on
* cmfb follows nominal + (output common mode - vcm), the level that the switched-capacitor refresh
* settles to.

* place the sh OTA in a capacitor network with its loop broken at the gates
.subckt sh_diff gp gn xp xn outp outn vcm ph1 ph2 ib en vdda vssa params: cf=1p cx=1p cl=1p
Xota gp gn outp outn vcm ph1 ph2 ib en vdda vssa ota_sh
Cfeedback_p outp xn {cf}
Cfeedback_n outn xp {cf}
Csum_p xp 0 {cx}
Csum_n xn 0 {cx}
Cload_p outp 0 {cl}
Cload_n outn 0 {cl}
Lsum_p xp vcm 1e18
Lsum_n xn vcm 1e18
Ecmfb cmfb_level 0 vol='v(xota.nominal)+(v(outp)+v(outn))/2-v(vcm)'
Lcmfb cmfb_level xota.cmfb 1e18
.ends

* load the open sh OTA
.subckt sh_open inp inn outp outn vcm ph1 ph2 ib en vdda vssa params: cl=1p
Xota inp inn outp outn vcm ph1 ph2 ib en vdda vssa ota_sh
Cload_p outp 0 {cl}
Cload_n outn 0 {cl}
Ecmfb cmfb_level 0 vol='v(xota.nominal)+(v(outp)+v(outn))/2-v(vcm)'
Lcmfb cmfb_level xota.cmfb 1e18
.ends

* place the hpf OTA in a capacitor network with its loop broken at the gates
.subckt hpf_diff gp gn xp xn outp outn vcm ph1 ph2 ib en vdda vssa params: cf=1p cx=1p cl=1p
Xota gp gn outp outn vcm ph1 ph2 vdda vssa ib en vdda vssa ota_hpf
Cfeedback_p outp xn {cf}
Cfeedback_n outn xp {cf}
Csum_p xp 0 {cx}
Csum_n xn 0 {cx}
Cload_p outp 0 {cl}
Cload_n outn 0 {cl}
Lsum_p xp vcm 1e18
Lsum_n xn vcm 1e18
Ecmfb cmfb_level 0 vol='v(xota.nominal)+(v(outp)+v(outn))/2-v(vcm)'
Lcmfb cmfb_level xota.cmfb 1e18
.ends

* place the hpf OTA in a capacitor network with its outputs and control node driven
* The outputs sit at vcm and cmfb at nominal, the level the refresh gives with the outputs at vcm.
.subckt hpf_cm drive_c drive_o outp outn vcm ph1 ph2 ib en vdda vssa params: cf=1p cx=1p cl=1p
Xota xp xn outp outn vcm ph1 ph2 vdda vssa ib en vdda vssa ota_hpf
Cfeedback_p outp xn {cf}
Cfeedback_n outn xp {cf}
Csum_p xp 0 {cx}
Csum_n xn 0 {cx}
Cload_p outp 0 {cl}
Cload_n outn 0 {cl}
Lsum_p xp vcm 1e18
Lsum_n xn vcm 1e18
Ecmfb cmfb_level drive_c vol='v(xota.nominal)'
Vdrive_c xota.cmfb cmfb_level dc 0
Vdrive_p outp drive_o dc 0
Vdrive_n outn drive_o dc 0
.ends

* load the open hpf OTA
.subckt hpf_open inp inn outp outn vcm ph1 ph2 ib en vdda vssa params: cl=1p
Xota inp inn outp outn vcm ph1 ph2 vdda vssa ib en vdda vssa ota_hpf
Cload_p outp 0 {cl}
Cload_n outn 0 {cl}
Ecmfb cmfb_level 0 vol='v(xota.nominal)+(v(outp)+v(outn))/2-v(vcm)'
Lcmfb cmfb_level xota.cmfb 1e18
.ends

* place the lpf OTA in a capacitor network with its loop broken at the gates
.subckt lpf_diff gp gn xp xn outp outn vcm ph1 ph2 ib en vdda vssa params: cf=1p cx=1p cl=1p
Xota gp gn outp outn vcm ph1 ph2 ib en vdda vssa ota_lpf
Cfeedback_p outp xn {cf}
Cfeedback_n outn xp {cf}
Csum_p xp 0 {cx}
Csum_n xn 0 {cx}
Cload_p outp 0 {cl}
Cload_n outn 0 {cl}
Lsum_p xp vcm 1e18
Lsum_n xn vcm 1e18
Ecmfb cmfb_level 0 vol='v(xota.nominal)+(v(outp)+v(outn))/2-v(vcm)'
Lcmfb cmfb_level xota.cmfb 1e18
.ends

* place the lpf OTA in a capacitor network with its outputs and control node driven
* The outputs sit at vcm and cmfb at nominal, the level the refresh gives with the outputs at vcm.
.subckt lpf_cm drive_c drive_o outp outn vcm ph1 ph2 ib en vdda vssa params: cf=1p cx=1p cl=1p
Xota xp xn outp outn vcm ph1 ph2 ib en vdda vssa ota_lpf
Cfeedback_p outp xn {cf}
Cfeedback_n outn xp {cf}
Csum_p xp 0 {cx}
Csum_n xn 0 {cx}
Cload_p outp 0 {cl}
Cload_n outn 0 {cl}
Lsum_p xp vcm 1e18
Lsum_n xn vcm 1e18
Ecmfb cmfb_level drive_c vol='v(xota.nominal)'
Vdrive_c xota.cmfb cmfb_level dc 0
Vdrive_p outp drive_o dc 0
Vdrive_n outn drive_o dc 0
.ends

* load the open lpf OTA
.subckt lpf_open inp inn outp outn vcm ph1 ph2 ib en vdda vssa params: cl=1p
Xota inp inn outp outn vcm ph1 ph2 ib en vdda vssa ota_lpf
Cload_p outp 0 {cl}
Cload_n outn 0 {cl}
Ecmfb cmfb_level 0 vol='v(xota.nominal)+(v(outp)+v(outn))/2-v(vcm)'
Lcmfb cmfb_level xota.cmfb 1e18
.ends

* place the S/H OTA in ph2 with each output shorted to its summing node
.subckt sh_follow gp gn outp outn vcm ph1 ph2 ib en vdda vssa params: cx=1p
Xota gp gn outp outn vcm ph1 ph2 ib en vdda vssa ota_sh
Csum_p outn 0 {cx}
Csum_n outp 0 {cx}
Ecmfb cmfb_level 0 vol='v(xota.nominal)+(v(outp)+v(outn))/2-v(vcm)'
Lcmfb cmfb_level xota.cmfb 1e18
.ends

* power and bias the copies
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vcm vcm 0 {vdd/2}
Ven en 0 {vddd}
Vhigh high 0 {vddd}

* break each differential loop at the OTA inputs, Tian's method
* The first run injects a series test voltage and the second a shunt test current, each +1 on the
* p side and -1 on the n side. Loads follow the phase: S/H ph1 drives CIN, HPF ph1 adds the LPF input.
* In HPF ph2 the S/H output and CF's plate float, so CIN and CF reach ground only through those
* plates' wiring (100 fF and 5 fF): the summing node holds C1 and 0.1 pF more, not C1 and CIN.
Ib_sh1 ib_sh1 0 5n
Xsh1 gsh1p gsh1n xsh1p xsh1n osh1p osh1n vcm high 0 ib_sh1 en vdda vssa sh_diff cf=2p cx=0.05p cl=17.7p
Vt_sh1p gsh1p xsh1p dc 0 ac 1
Vt_sh1n gsh1n xsh1n dc 0 ac -1
It_sh1p 0 gsh1p dc 0 ac 0
It_sh1n gsh1n 0 dc 0 ac 0
Ib_hpf1 ib_hpf1 0 5n
Xhpf1 ghpf1p ghpf1n xhpf1p xhpf1n ohpf1p ohpf1n vcm high 0 ib_hpf1 en vdda vssa hpf_diff cf=17.5p cx=35.35p cl=2.65p
Vt_hpf1p ghpf1p xhpf1p dc 0 ac 1
Vt_hpf1n ghpf1n xhpf1n dc 0 ac -1
It_hpf1p 0 ghpf1p dc 0 ac 0
It_hpf1n ghpf1n 0 dc 0 ac 0
Ib_hpf2 ib_hpf2 0 5n
Xhpf2 ghpf2p ghpf2n xhpf2p xhpf2n ohpf2p ohpf2n vcm 0 high ib_hpf2 en vdda vssa hpf_diff cf=17.5p cx=0.456p cl=0.65p
Vt_hpf2p ghpf2p xhpf2p dc 0 ac 1
Vt_hpf2n ghpf2n xhpf2n dc 0 ac -1
It_hpf2p 0 ghpf2p dc 0 ac 0
It_hpf2n ghpf2n 0 dc 0 ac 0
Ib_lpf1 ib_lpf1 0 5n
Xlpf1 glpf1p glpf1n xlpf1p xlpf1n olpf1p olpf1n vcm high 0 ib_lpf1 en vdda vssa lpf_diff cf=0.3p cx=1f cl=1.2p
Vt_lpf1p glpf1p xlpf1p dc 0 ac 1
Vt_lpf1n glpf1n xlpf1n dc 0 ac -1
It_lpf1p 0 glpf1p dc 0 ac 0
It_lpf1n glpf1n 0 dc 0 ac 0
Ib_lpf2 ib_lpf2 0 5n
Xlpf2 glpf2p glpf2n xlpf2p xlpf2n olpf2p olpf2n vcm 0 high ib_lpf2 en vdda vssa lpf_diff cf=0.5p cx=2p cl=1.2p
Vt_lpf2p glpf2p xlpf2p dc 0 ac 1
Vt_lpf2n glpf2n xlpf2n dc 0 ac -1
It_lpf2p 0 glpf2p dc 0 ac 0
It_lpf2n glpf2n 0 dc 0 ac 0
Ib_sh2 ib_sh2 0 5n
Xsh2 gsh2p gsh2n osh2p osh2n vcm 0 high ib_sh2 en vdda vssa sh_follow cx=2.15p
Vt_sh2p gsh2p osh2n dc 0 ac 1
Vt_sh2n gsh2n osh2p dc 0 ac -1
It_sh2p 0 gsh2p dc 0 ac 0
It_sh2n gsh2n 0 dc 0 ac 0

* break each common-mode loop at the control node, from short-circuit admittances
* The first run drives cmfb with the outputs held and the second drives both outputs with cmfb held.
* The return ratio of the part of the transfer that is not reciprocal is -(yoc-yco)*yco/(yoo*ycc-yco^2).
Ib_cmhpf1 ib_cmhpf1 0 5n
Xcmhpf1 drive_chpf1 drive_ohpf1 ocmhpf1p ocmhpf1n vcm high 0 ib_cmhpf1 en vdda vssa hpf_cm cf=17.5p cx=35.35p cl=2.65p
Vc_hpf1 drive_chpf1 0 dc 0 ac 1
Vo_hpf1 drive_ohpf1 vcm dc 0 ac 0
Ib_cmhpf2 ib_cmhpf2 0 5n
Xcmhpf2 drive_chpf2 drive_ohpf2 ocmhpf2p ocmhpf2n vcm 0 high ib_cmhpf2 en vdda vssa hpf_cm cf=17.5p cx=0.456p cl=0.65p
Vc_hpf2 drive_chpf2 0 dc 0 ac 1
Vo_hpf2 drive_ohpf2 vcm dc 0 ac 0
Ib_cmlpf1 ib_cmlpf1 0 5n
Xcmlpf1 drive_clpf1 drive_olpf1 ocmlpf1p ocmlpf1n vcm high 0 ib_cmlpf1 en vdda vssa lpf_cm cf=0.3p cx=1f cl=1.2p
Vc_lpf1 drive_clpf1 0 dc 0 ac 1
Vo_lpf1 drive_olpf1 vcm dc 0 ac 0
Ib_cmlpf2 ib_cmlpf2 0 5n
Xcmlpf2 drive_clpf2 drive_olpf2 ocmlpf2p ocmlpf2n vcm 0 high ib_cmlpf2 en vdda vssa lpf_cm cf=0.5p cx=2p cl=1.2p
Vc_lpf2 drive_clpf2 0 dc 0 ac 1
Vo_lpf2 drive_olpf2 vcm dc 0 ac 0

* open each OTA for its gain and input-pair transconductance
* Each open copy has its own supply, so its current can be read.
Vdda_sh vdda_sh 0 {vdd}
Ib_shopen ib_shopen 0 5n
Vi_shp ishp vcm dc 0 ac 0.5
Vi_shn ishn vcm dc 0 ac -0.5
Xshopen ishp ishn oshp oshn vcm high 0 ib_shopen en vdda_sh vssa sh_open cl=17.7p
Vdda_hpf vdda_hpf 0 {vdd}
Ib_hpfopen ib_hpfopen 0 5n
Vi_hpfp ihpfp vcm dc 0 ac 0.5
Vi_hpfn ihpfn vcm dc 0 ac -0.5
Xhpfopen ihpfp ihpfn ohpfp ohpfn vcm high 0 ib_hpfopen en vdda_hpf vssa hpf_open cl=2.65p
* start the open copies' outputs at mid-supply
* Their DC gain leaves the outputs nearly undetermined, and without a start the operating point falls
* back to a transient one at slow_cold and fast_hot.
.nodeset v(oshp)={vdd/2} v(oshn)={vdd/2} v(ohpfp)={vdd/2} v(ohpfn)={vdd/2}
Vdda_lpf vdda_lpf 0 {vdd}
Ib_lpfopen ib_lpfopen 0 5n
Vi_lpfp ilpfp vcm dc 0 ac 0.5
Vi_lpfn ilpfn vcm dc 0 ac -0.5
Xlpfopen ilpfp ilpfn olpfp olpfn vcm high 0 ib_lpfopen en vdda_lpf vssa lpf_open cl=1.2p

* start each OTA's nominal node near its level, about 0.17 V
* The kit's PSP models have no Newton limiting. From the default start the operating point went to NaN
* once the nominal nodes carried the kit's MIM decoupling capacitor (an ideal 2 pF converged).
.nodeset v(xsh1.xota.nominal)=0.17 v(xhpf1.xota.nominal)=0.17 v(xhpf2.xota.nominal)=0.17 v(xlpf1.xota.nominal)=0.17
.nodeset v(xlpf2.xota.nominal)=0.17 v(xsh2.xota.nominal)=0.17 v(xcmhpf1.xota.nominal)=0.17 v(xcmhpf2.xota.nominal)=0.17
.nodeset v(xcmlpf1.xota.nominal)=0.17 v(xcmlpf2.xota.nominal)=0.17 v(xshopen.xota.nominal)=0.17 v(xhpfopen.xota.nominal)=0.17
.nodeset v(xlpfopen.xota.nominal)=0.17

.control

* read each OTA's supply current
op
let sh_idd_na = -1e9*i(vdda_sh)
echo "sh_idd_na = $&sh_idd_na"
let hpf_idd_na = -1e9*i(vdda_hpf)
echo "hpf_idd_na = $&hpf_idd_na"
let lpf_idd_na = -1e9*i(vdda_lpf)
echo "lpf_idd_na = $&lpf_idd_na"

* read each input pair's transconductance at the open copy's operating point
let sh_gm_us = 1e6*@n.xshopen.xota.xminp.nsg13_lv_nmos[gm]
echo "sh_gm_us = $&sh_gm_us"
let hpf_gm_us = 1e6*@n.xhpfopen.xota.xminput_a.nsg13_lv_nmos[gm]
echo "hpf_gm_us = $&hpf_gm_us"
let lpf_gm_us = 1e6*@n.xlpfopen.xota.xminp.nsg13_lv_nmos[gm]
echo "lpf_gm_us = $&lpf_gm_us"

* inject test voltages and drive cmfb
ac dec 20 10m 100meg
let va1_sh1 = (v(gsh1p)-v(gsh1n))/2
let ia1_sh1 = (i(vt_sh1n)-i(vt_sh1p))/2
let va1_sh2 = (v(gsh2p)-v(gsh2n))/2
let ia1_sh2 = (i(vt_sh2n)-i(vt_sh2p))/2
let va1_hpf1 = (v(ghpf1p)-v(ghpf1n))/2
let ia1_hpf1 = (i(vt_hpf1n)-i(vt_hpf1p))/2
let va1_hpf2 = (v(ghpf2p)-v(ghpf2n))/2
let ia1_hpf2 = (i(vt_hpf2n)-i(vt_hpf2p))/2
let va1_lpf1 = (v(glpf1p)-v(glpf1n))/2
let ia1_lpf1 = (i(vt_lpf1n)-i(vt_lpf1p))/2
let va1_lpf2 = (v(glpf2p)-v(glpf2n))/2
let ia1_lpf2 = (i(vt_lpf2n)-i(vt_lpf2p))/2
let ycc_hpf1 = -i(vc_hpf1)
let yoc_hpf1 = -i(vo_hpf1)
let ycc_hpf2 = -i(vc_hpf2)
let yoc_hpf2 = -i(vo_hpf2)
let ycc_lpf1 = -i(vc_lpf1)
let yoc_lpf1 = -i(vo_lpf1)
let ycc_lpf2 = -i(vc_lpf2)
let yoc_lpf2 = -i(vo_lpf2)
let gain_sh = db(v(oshp)-v(oshn))
meas ac sh_gain_found find gain_sh at=10m
let gain_hpf = db(v(ohpfp)-v(ohpfn))
meas ac hpf_gain_found find gain_hpf at=10m
let gain_lpf = db(v(olpfp)-v(olpfn))
meas ac lpf_gain_found find gain_lpf at=10m
set run1 = $curplot

* inject test currents and drive the outputs
alter @vt_sh1p[acmag] = 0
alter @vt_sh1n[acmag] = 0
alter @it_sh1p[acmag] = 1
alter @it_sh1n[acmag] = 1
alter @vt_sh2p[acmag] = 0
alter @vt_sh2n[acmag] = 0
alter @it_sh2p[acmag] = 1
alter @it_sh2n[acmag] = 1
alter @vt_hpf1p[acmag] = 0
alter @vt_hpf1n[acmag] = 0
alter @it_hpf1p[acmag] = 1
alter @it_hpf1n[acmag] = 1
alter @vt_hpf2p[acmag] = 0
alter @vt_hpf2n[acmag] = 0
alter @it_hpf2p[acmag] = 1
alter @it_hpf2n[acmag] = 1
alter @vt_lpf1p[acmag] = 0
alter @vt_lpf1n[acmag] = 0
alter @it_lpf1p[acmag] = 1
alter @it_lpf1n[acmag] = 1
alter @vt_lpf2p[acmag] = 0
alter @vt_lpf2n[acmag] = 0
alter @it_lpf2p[acmag] = 1
alter @it_lpf2n[acmag] = 1
alter @vc_hpf1[acmag] = 0
alter @vo_hpf1[acmag] = 1
alter @vc_hpf2[acmag] = 0
alter @vo_hpf2[acmag] = 1
alter @vc_lpf1[acmag] = 0
alter @vo_lpf1[acmag] = 1
alter @vc_lpf2[acmag] = 0
alter @vo_lpf2[acmag] = 1
ac dec 20 10m 100meg

* compute each return ratio
let va2_sh1 = (v(gsh1p)-v(gsh1n))/2
let t_sh1 = {$run1}.va1_sh1/({$run1}.va1_sh1*{$run1}.va1_sh1+va2_sh1*{$run1}.ia1_sh1)-1
let va2_sh2 = (v(gsh2p)-v(gsh2n))/2
let t_sh2 = {$run1}.va1_sh2/({$run1}.va1_sh2*{$run1}.va1_sh2+va2_sh2*{$run1}.ia1_sh2)-1
let va2_hpf1 = (v(ghpf1p)-v(ghpf1n))/2
let t_hpf1 = {$run1}.va1_hpf1/({$run1}.va1_hpf1*{$run1}.va1_hpf1+va2_hpf1*{$run1}.ia1_hpf1)-1
let va2_hpf2 = (v(ghpf2p)-v(ghpf2n))/2
let t_hpf2 = {$run1}.va1_hpf2/({$run1}.va1_hpf2*{$run1}.va1_hpf2+va2_hpf2*{$run1}.ia1_hpf2)-1
let va2_lpf1 = (v(glpf1p)-v(glpf1n))/2
let t_lpf1 = {$run1}.va1_lpf1/({$run1}.va1_lpf1*{$run1}.va1_lpf1+va2_lpf1*{$run1}.ia1_lpf1)-1
let va2_lpf2 = (v(glpf2p)-v(glpf2n))/2
let t_lpf2 = {$run1}.va1_lpf2/({$run1}.va1_lpf2*{$run1}.va1_lpf2+va2_lpf2*{$run1}.ia1_lpf2)-1
let yco_hpf1 = -i(vc_hpf1)
let yoo_hpf1 = -i(vo_hpf1)
let t_cmhpf1 = -({$run1}.yoc_hpf1-yco_hpf1)*yco_hpf1/(yoo_hpf1*{$run1}.ycc_hpf1-yco_hpf1*yco_hpf1)
let yco_hpf2 = -i(vc_hpf2)
let yoo_hpf2 = -i(vo_hpf2)
let t_cmhpf2 = -({$run1}.yoc_hpf2-yco_hpf2)*yco_hpf2/(yoo_hpf2*{$run1}.ycc_hpf2-yco_hpf2*yco_hpf2)
let yco_lpf1 = -i(vc_lpf1)
let yoo_lpf1 = -i(vo_lpf1)
let t_cmlpf1 = -({$run1}.yoc_lpf1-yco_lpf1)*yco_lpf1/(yoo_lpf1*{$run1}.ycc_lpf1-yco_lpf1*yco_lpf1)
let yco_lpf2 = -i(vc_lpf2)
let yoo_lpf2 = -i(vo_lpf2)
let t_cmlpf2 = -({$run1}.yoc_lpf2-yco_lpf2)*yco_lpf2/(yoo_lpf2*{$run1}.ycc_lpf2-yco_lpf2*yco_lpf2)

* find each unity crossing and its phase margin
let mag_sh1 = mag(t_sh1)
let phase_sh1 = 180/pi*cph(t_sh1)
meas ac ugf_sh1 when mag_sh1=1 fall=1
meas ac ph_sh1 find phase_sh1 at=ugf_sh1
let pm_sh1 = 180+ph_sh1
let mag_sh2 = mag(t_sh2)
let phase_sh2 = 180/pi*cph(t_sh2)
meas ac ugf_sh2 when mag_sh2=1 fall=1
meas ac ph_sh2 find phase_sh2 at=ugf_sh2
let pm_sh2 = 180+ph_sh2
let mag_hpf1 = mag(t_hpf1)
let phase_hpf1 = 180/pi*cph(t_hpf1)
meas ac ugf_hpf1 when mag_hpf1=1 fall=1
meas ac ph_hpf1 find phase_hpf1 at=ugf_hpf1
let pm_hpf1 = 180+ph_hpf1
let mag_hpf2 = mag(t_hpf2)
let phase_hpf2 = 180/pi*cph(t_hpf2)
meas ac ugf_hpf2 when mag_hpf2=1 fall=1
meas ac ph_hpf2 find phase_hpf2 at=ugf_hpf2
let pm_hpf2 = 180+ph_hpf2
let mag_lpf1 = mag(t_lpf1)
let phase_lpf1 = 180/pi*cph(t_lpf1)
meas ac ugf_lpf1 when mag_lpf1=1 fall=1
meas ac ph_lpf1 find phase_lpf1 at=ugf_lpf1
let pm_lpf1 = 180+ph_lpf1
let mag_lpf2 = mag(t_lpf2)
let phase_lpf2 = 180/pi*cph(t_lpf2)
meas ac ugf_lpf2 when mag_lpf2=1 fall=1
meas ac ph_lpf2 find phase_lpf2 at=ugf_lpf2
let pm_lpf2 = 180+ph_lpf2
let mag_cmhpf1 = mag(t_cmhpf1)
let phase_cmhpf1 = 180/pi*cph(t_cmhpf1)
meas ac ugf_cmhpf1 when mag_cmhpf1=1 fall=1
meas ac ph_cmhpf1 find phase_cmhpf1 at=ugf_cmhpf1
let pm_cmhpf1 = 180+ph_cmhpf1
let mag_cmhpf2 = mag(t_cmhpf2)
let phase_cmhpf2 = 180/pi*cph(t_cmhpf2)
meas ac ugf_cmhpf2 when mag_cmhpf2=1 fall=1
meas ac ph_cmhpf2 find phase_cmhpf2 at=ugf_cmhpf2
let pm_cmhpf2 = 180+ph_cmhpf2
let mag_cmlpf1 = mag(t_cmlpf1)
let phase_cmlpf1 = 180/pi*cph(t_cmlpf1)
meas ac ugf_cmlpf1 when mag_cmlpf1=1 fall=1
meas ac ph_cmlpf1 find phase_cmlpf1 at=ugf_cmlpf1
let pm_cmlpf1 = 180+ph_cmlpf1
let mag_cmlpf2 = mag(t_cmlpf2)
let phase_cmlpf2 = 180/pi*cph(t_cmlpf2)
meas ac ugf_cmlpf2 when mag_cmlpf2=1 fall=1
meas ac ph_cmlpf2 find phase_cmlpf2 at=ugf_cmlpf2
let pm_cmlpf2 = 180+ph_cmlpf2

* wrap each margin into -180 .. 180 degrees
* cph unwraps from the lowest frequency, where a loop's phase may start a turn away.
let pm_sh1 = pm_sh1-360*floor((pm_sh1+180)/360)
let pm_sh2 = pm_sh2-360*floor((pm_sh2+180)/360)
let pm_hpf1 = pm_hpf1-360*floor((pm_hpf1+180)/360)
let pm_hpf2 = pm_hpf2-360*floor((pm_hpf2+180)/360)
let pm_lpf1 = pm_lpf1-360*floor((pm_lpf1+180)/360)
let pm_lpf2 = pm_lpf2-360*floor((pm_lpf2+180)/360)
let pm_cmhpf1 = pm_cmhpf1-360*floor((pm_cmhpf1+180)/360)
let pm_cmhpf2 = pm_cmhpf2-360*floor((pm_cmhpf2+180)/360)
let pm_cmlpf1 = pm_cmlpf1-360*floor((pm_cmlpf1+180)/360)
let pm_cmlpf2 = pm_cmlpf2-360*floor((pm_cmlpf2+180)/360)

* report the worse phase of each loop
if pm_sh1 < pm_sh2
  let sh_pm_deg = pm_sh1
  let sh_ugf_hz = ugf_sh1
else
  let sh_pm_deg = pm_sh2
  let sh_ugf_hz = ugf_sh2
end
if pm_hpf1 < pm_hpf2
  let hpf_pm_deg = pm_hpf1
  let hpf_ugf_hz = ugf_hpf1
else
  let hpf_pm_deg = pm_hpf2
  let hpf_ugf_hz = ugf_hpf2
end
if pm_lpf1 < pm_lpf2
  let lpf_pm_deg = pm_lpf1
  let lpf_ugf_hz = ugf_lpf1
else
  let lpf_pm_deg = pm_lpf2
  let lpf_ugf_hz = ugf_lpf2
end
if pm_cmhpf1 < pm_cmhpf2
  let hpf_cm_pm_deg = pm_cmhpf1
  let hpf_cm_ugf_hz = ugf_cmhpf1
else
  let hpf_cm_pm_deg = pm_cmhpf2
  let hpf_cm_ugf_hz = ugf_cmhpf2
end
if pm_cmlpf1 < pm_cmlpf2
  let lpf_cm_pm_deg = pm_cmlpf1
  let lpf_cm_ugf_hz = ugf_cmlpf1
else
  let lpf_cm_pm_deg = pm_cmlpf2
  let lpf_cm_ugf_hz = ugf_cmlpf2
end
echo "sh_pm_deg = $&sh_pm_deg"
echo "sh_ugf_hz = $&sh_ugf_hz"
echo "hpf_pm_deg = $&hpf_pm_deg"
echo "hpf_ugf_hz = $&hpf_ugf_hz"
echo "lpf_pm_deg = $&lpf_pm_deg"
echo "lpf_ugf_hz = $&lpf_ugf_hz"
echo "hpf_cm_pm_deg = $&hpf_cm_pm_deg"
echo "hpf_cm_ugf_hz = $&hpf_cm_ugf_hz"
echo "lpf_cm_pm_deg = $&lpf_cm_pm_deg"
echo "lpf_cm_ugf_hz = $&lpf_cm_ugf_hz"
set run2 = $curplot
setplot $run1
echo "sh_gain_db = $&sh_gain_found"
echo "hpf_gain_db = $&hpf_gain_found"
echo "lpf_gain_db = $&lpf_gain_found"

* write each differential loop's closed-loop gain for the noise bench
* T/(1+T) carries the OTA's input noise to its summing node in that phase.
setplot $run2
let sh_ph1 = mag(t_sh1/(1+t_sh1))
let sh_ph2 = mag(t_sh2/(1+t_sh2))
let hpf_ph1 = mag(t_hpf1/(1+t_hpf1))
let hpf_ph2 = mag(t_hpf2/(1+t_hpf2))
let lpf_ph1 = mag(t_lpf1/(1+t_lpf1))
let lpf_ph2 = mag(t_lpf2/(1+t_lpf2))
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata loops_closed.txt sh_ph1 sh_ph2 hpf_ph1 hpf_ph2 lpf_ph1 lpf_ph2
.endc
.end
