* HPF OTA open-loop gain

* include the OTA, which is no cell of its own
.include cells/ota_hpf.spice

* The chopper stands in state A. The common-mode control node reaches its DC level through a
* 1e18 H choke, a short at DC and an open circuit from 10 mHz up, as in benches/loops.sp.

* load an output with the switches that touch it in the HPF stage and the LPF
* At DC the gate current of every switch on the output is a conductance to its clock line: 0.03 nS
* for an on lv NMOS of 0.15u x 0.3u at fast_hot, 0.13 nS for 0.3u x 0.5u. The far plates reach vcm
* through 1e15 Ohm, 1 fS.
.subckt output_load out first second slow vcm vssa
XSf float first out vssa sg13_lv_nmos w=0.15u l=0.3u $ hpf XSf: CF in ph1
XSc1o c1 first out vssa sg13_lv_nmos w=0.15u l=0.3u $ hpf XSc1o: C1 in ph1
XSin plate_in first out vssa sg13_lv_nmos w=0.15u l=0.3u $ lpf XSin: CIN2 in ph1
XSg1o g1 second out vssa sg13_lv_nmos w=0.15u l=0.3u $ hpf XSg1o: CG unit in ph2
XSc2a a2 second out vssa sg13_lv_nmos w=0.15u l=0.3u $ hpf XSc2a: C2 in ph2
XSg49s middle slow out vssa sg13_lv_nmos w=0.15u l=0.3u $ hpf XSg49s: on outside fast mode
XSg49o g49 second middle vssa sg13_lv_nmos w=0.15u l=0.3u $ hpf XSg49o
Rfloat float vcm 1e15
Rc1 c1 vcm 1e15
Rplate_in plate_in vcm 1e15
Rg1 g1 vcm 1e15
Ra2 a2 vcm 1e15
Rmiddle middle vcm 1e15
Rg49 g49 vcm 1e15
.ends

* open the OTA with its loads
.subckt ota_open inp inn outp outn vcm ph1 ph2 chop chop_bar ib en vdda vssa params: cl=1p
Xota inp inn outp outn vcm ph1 ph2 chop chop_bar ib en vdda vssa ota_hpf
Cload_p outp 0 {cl}
Cload_n outn 0 {cl}
Ecmfb cmfb_level 0 vol='v(xota.nominal)+(v(outp)+v(outn))/2-v(vcm)'
Lcmfb cmfb_level xota.cmfb 1e18
.ends

* power and bias the copies
Vcm vcm 0 {vdd/2}
Ven en 0 {vddd}
Vhigh high 0 {vddd}
Vlow low 0 0

* load ph1's copy: CF in series with the summing node, and the LPF input
* 2.65 pF + 17.5 pF in series with 35.35 pF, as benches/loops.sp has it in ph1.
Vdda_first vdda_first 0 {vdd}
Ib_first ib_first 0 5n
Vi_first_p ifp vcm dc 0 ac 0.5
Vi_first_n ifn vcm dc 0 ac -0.5
Xfirst ifp ifn ofp ofn vcm high low high low ib_first en vdda_first 0 ota_open cl=14.36p
Xload_first_p ofp high low high vcm 0 output_load
Xload_first_n ofn high low high vcm 0 output_load

* load ph2's copy: CF in series with the summing node
* 0.65 pF + 17.5 pF in series with 17.85 pF.
Vdda_second vdda_second 0 {vdd}
Ib_second ib_second 0 5n
Vi_second_p isp vcm dc 0 ac 0.5
Vi_second_n isn vcm dc 0 ac -0.5
Xsecond isp isn osp osn vcm low high high low ib_second en vdda_second 0 ota_open cl=9.49p
Xload_second_p osp low high high vcm 0 output_load
Xload_second_n osn low high high vcm 0 output_load

* keep a copy without switches, for the OTA's own gain and input capacitance
Vdda_bare vdda_bare 0 {vdd}
Ib_bare ib_bare 0 5n
Vi_bare_p ibp vcm dc 0 ac 0.5
Vi_bare_n ibn vcm dc 0 ac -0.5
Xbare ibp ibn obp obn vcm high low high low ib_bare en vdda_bare 0 ota_open cl=14.36p

.control
set numdgt=6

* read the supply current and the operating point
op
let idd_na = -1e9*i(vdda_first)
echo "idd_na = $&idd_na"
let gm_us = 1e6*@n.xbare.xota.xminput_a.nsg13_lv_nmos[gm]
echo "gm_us = $&gm_us"
let pair_id_na = 1e9*@n.xbare.xota.xminput_a.nsg13_lv_nmos[ids]
echo "pair_id_na = $&pair_id_na"
let branch_na = 1e9*@n.xbare.xota.xmcascode_np.nsg13_lv_nmos[ids]
echo "branch_na = $&branch_na"
let gds_fold_ns = 1e9*@n.xbare.xota.xmfold_a.nsg13_lv_pmos[gds]
let gds_pair_ns = 1e9*@n.xbare.xota.xminput_a.nsg13_lv_nmos[gds]
let gds_sink_ns = 1e9*@n.xbare.xota.xmsink_a.nsg13_lv_nmos[gds]
echo "gds_fold_ns = $&gds_fold_ns"
echo "gds_pair_ns = $&gds_pair_ns"
echo "gds_sink_ns = $&gds_sink_ns"
let fold_headroom_v = v(vdda_bare)-v(xbare.xota.fold_a)
echo "fold_headroom_v = $&fold_headroom_v"
let sink_headroom_v = v(xbare.xota.sink_a)
echo "sink_headroom_v = $&sink_headroom_v"
let tail_v = v(xbare.xota.tail)
echo "tail_v = $&tail_v"
let output_common_v = (v(obp)+v(obn))/2
echo "output_common_v = $&output_common_v"

* name the unchopped cascode terms, input-referred sigma from the kit's mismatch cards
let cascode_p_offset_uv = 1e3*2.2/sqrt(40*5)*(gds_fold_ns+gds_pair_ns)/(1e3*gm_us)
echo "cascode_p_offset_uv = $&cascode_p_offset_uv"
let cascode_n_offset_uv = 1e3*3.9/sqrt(8*10)*gds_sink_ns/(1e3*gm_us)
echo "cascode_n_offset_uv = $&cascode_n_offset_uv"

* sweep the open-loop gain
ac dec 20 10m 10meg
let gain_first = db(v(ofp)-v(ofn))
let gain_second = db(v(osp)-v(osn))
let gain_bare = db(v(obp)-v(obn))
let magnitude_first = mag(v(ofp)-v(ofn))
let magnitude_second = mag(v(osp)-v(osn))
let phase_first = 180/pi*cph(v(ofp)-v(ofn))
let phase_second = 180/pi*cph(v(osp)-v(osn))
meas ac gain_ph1_db find gain_first at=10m
meas ac gain_ph2_db find gain_second at=10m
meas ac gain_bare_db find gain_bare at=10m
meas ac ugf_ph1_hz when magnitude_first=1 fall=1
meas ac ugf_ph2_hz when magnitude_second=1 fall=1
meas ac phase_ph1 find phase_first at=ugf_ph1_hz
meas ac phase_ph2 find phase_second at=ugf_ph2_hz

* report the worse phase
let gain_db = min(gain_ph1_db, gain_ph2_db)
echo "gain_db = $&gain_db"
echo "hpf_loaded_gain_db = $&gain_db"
echo "gain_ph1_db = $&gain_ph1_db"
echo "gain_ph2_db = $&gain_ph2_db"
echo "gain_bare_db = $&gain_bare_db"
let ugf_ph1 = ugf_ph1_hz/1e3
let ugf_ph2 = ugf_ph2_hz/1e3
echo "ugf_ph1_khz = $&ugf_ph1"
echo "ugf_ph2_khz = $&ugf_ph2"
let margin_ph1 = 180+phase_ph1
let margin_ph2 = 180+phase_ph2
echo "open_margin_ph1_deg = $&margin_ph1"
echo "open_margin_ph2_deg = $&margin_ph2"

* read the input's gate-side capacitance at 100 Hz
* The pair's tail is a virtual ground for the differential drive, so the current into one input
* over its voltage is the capacitance of that input's gate node.
let input_imaginary = imag(i(vi_bare_p))
meas ac input_current find input_imaginary at=100
let input_ff = -1e15*input_current/(2*pi*100*0.5)
echo "input_ff = $&input_ff"
.endc
.end
