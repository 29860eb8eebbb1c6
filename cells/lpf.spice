* Lossy-integrator low-pass stage
.subckt lpf inp inn outp outn ph1 ph2 ph1e ph2e vcm ib en vdda vssa

* amplify
Xota sum_n sum_p outp outn vcm ph1 ph2 ib en vdda vssa ota_lpf

* size the capacitors, unit 100 fF
* CR2 : CF2 : CIN2 = 2 : 3 : 20 gives a DC gain of 10 and a pole at 0.6 per cycle (-3 dB near 208 Hz).
XCin_p plate_sum_p plate_in_p cap_cmim w=4.107u l=320.29u $ CIN2, 20 units as one strip of their area and perimeter
XCin_n plate_sum_n plate_in_n cap_cmim w=4.107u l=320.29u $ same
XCf_p sum_p outp cap_cmim w=4.465u l=44.2u $ CF2, 3 units
XCf_n sum_n outn cap_cmim w=4.465u l=44.2u $ same
XCr_p resetsum_p resetout_p cap_cmim w=4.751u l=27.69u $ CR2, 2 units
XCr_n resetsum_n resetout_n cap_cmim w=4.751u l=27.69u $ same

* sample the input in ph1
XSin_p plate_in_p ph1 inp vssa sg13_lv_nmos w=0.15u l=0.3u $ on the HPF output: 0.03 nS of gate current at fast_hot; 0.4 us at slow_cold
XSin_n plate_in_n ph1 inn vssa sg13_lv_nmos w=0.15u l=0.3u $ same
XSinr_p plate_sum_p ph1e vcm vssa sg13_lv_nmos w=0.3u l=0.5u $ opens first: sets the sample instant
XSinr_n plate_sum_n ph1e vcm vssa sg13_lv_nmos w=0.3u l=0.5u $ same

* integrate in ph2
* The input plates short to each other rather than to vcm, so common-mode charge stays off vcm.
XSint plate_in_p ph2e plate_in_n vssa sg13_lv_nmos w=0.3u l=0.5u $ opens first at the end of ph2
XSsum_p plate_sum_p ph2 sum_p vssa sg13_lv_nmos w=0.3u l=0.5u $ onto the summing node
XSsum_n plate_sum_n ph2 sum_n vssa sg13_lv_nmos w=0.3u l=0.5u $ same

* reset CR2 in ph1, put it across CF2 in ph2
* Both plates go to vcm: a CR2 shorted on itself would leave a node that only switch capacitance
* holds, and the solver stalls on it.
XSrs_p resetsum_p ph1 vcm vssa sg13_lv_nmos w=0.3u l=0.5u $ small cap, small switch
XSro_p resetout_p ph1 vcm vssa sg13_lv_nmos w=0.3u l=0.5u $ same
XSrs_n resetsum_n ph1 vcm vssa sg13_lv_nmos w=0.3u l=0.5u $ same
XSro_n resetout_n ph1 vcm vssa sg13_lv_nmos w=0.3u l=0.5u $ same
XSls_p resetsum_p ph2 sum_p vssa sg13_lv_nmos w=0.3u l=0.5u $ small cap, small switch
XSlo_p resetout_p ph2e outp vssa sg13_lv_nmos w=0.3u l=0.5u $ same
XSls_n resetsum_n ph2 sum_n vssa sg13_lv_nmos w=0.3u l=0.5u $ same
XSlo_n resetout_n ph2e outn vssa sg13_lv_nmos w=0.3u l=0.5u $ same

* estimate wire loads
Cwire_sum_p sum_p vssa 30f
Cwire_sum_n sum_n vssa 30f
Cwire_out_p outp vssa 60f
Cwire_out_n outn vssa 60f
* estimate plate wire loads
* The kit's cap_cmim has no plate parasitic, so a plate that floats between phases would hang on
* switch capacitance alone, and the solver stalls at clock edges. 5 fF stands for its wiring.
Cwire_plate_in_p plate_in_p vssa 5f
Cwire_plate_in_n plate_in_n vssa 5f
Cwire_plate_sum_p plate_sum_p vssa 5f
Cwire_plate_sum_n plate_sum_n vssa 5f
Cwire_resetsum_p resetsum_p vssa 5f
Cwire_resetsum_n resetsum_n vssa 5f
Cwire_resetout_p resetout_p vssa 5f
Cwire_resetout_n resetout_n vssa 5f
.ends lpf
