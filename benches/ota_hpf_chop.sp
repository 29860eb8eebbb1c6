* HPF OTA chopped offset

* include the OTA, which is no cell of its own
.include cells/ota_hpf.spice
.include benches/include/clocks.inc

* The OTA runs as a unity-gain follower, each output on the opposite input, so its differential output
* is its input-referred offset. The chopper toggles at the end of every cycle, in the gap after ph2
* falls and before ph1 rises: chop falls at 399.3 us, chop_bar rises at 399.6 us, and the other way
* round a cycle later. At the end of each ph1 the output holds the offset of that chopper state; the
* mean of two states is the residual after chopping. The current through each feedback source is what
* a summing node of the HPF stage would take: gate current and the charge the chopper moves.

* supply
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vcm vcm 0 {vdd/2}
Ven en 0 {vddd}
Ib ib 0 5n

* chop in even cycles, chop_bar in odd cycles, 10 ns edges, through 1 kOhm
Vchop chop_source 0 pwl(
+ 0 {vddd} 0.0003993 {vddd} 0.00039931 0 0.0007996 0 0.00079961 {vddd} 0.0011993 {vddd} 0.00119931 0
+ 0.0015996 0 0.00159961 {vddd} 0.0019993 {vddd} 0.00199931 0 0.0023996 0 0.00239961 {vddd}
+ 0.0027993 {vddd} 0.00279931 0 0.0031996 0 0.00319961 {vddd} 0.0035993 {vddd} 0.00359931 0
+ 0.0039996 0 0.00399961 {vddd} 0.0043993 {vddd} 0.00439931 0 0.0047996 0 0.00479961 {vddd} )
Rchop chop_source chop 1k
Vchop_bar chop_bar_source 0 pwl(
+ 0 0 0.0003996 0 0.00039961 {vddd} 0.0007993 {vddd} 0.00079931 0 0.0011996 0 0.00119961 {vddd}
+ 0.0015993 {vddd} 0.00159931 0 0.0019996 0 0.00199961 {vddd} 0.0023993 {vddd} 0.00239931 0
+ 0.0027996 0 0.00279961 {vddd} 0.0031993 {vddd} 0.00319931 0 0.0035996 0 0.00359961 {vddd}
+ 0.0039993 {vddd} 0.00399931 0 0.0043996 0 0.00439961 {vddd} 0.0047993 {vddd} 0.00479931 0 )
Rchop_bar chop_bar_source chop_bar 1k
Cwire_chop chop 0 50f
Cwire_chop_bar chop_bar 0 50f

* close the loop through zero-volt sources that count the input current
Xota input_p input_n outp outn vcm ph1 ph2 chop chop_bar ib en vdda vssa ota_hpf
Vsense_p outn input_p dc 0
Vsense_n outp input_n dc 0
Cload_p outp vssa 2.65p
Cload_n outn vssa 2.65p

.control
set numdgt=6
save outp outn vdda#branch vsense_p#branch vsense_n#branch

* run twelve cycles
tran 1u 4.8m
let output = v(outp)-v(outn)

* sample the output at the end of ph1 in cycles 4 to 11
let state_a = 0
let state_b = 0
let cycle = 4
while cycle < 12
  let at = cycle*400u+198u
  meas tran sample find output at=$&at
  if cycle % 2 = 0
    let state_a = state_a+sample/4
  else
    let state_b = state_b+sample/4
  end
  let cycle = cycle+1
end

* report the offset before and after chopping, input-referred
let offset_state_a_mv = 1e3*state_a
let offset_state_b_mv = 1e3*state_b
let offset_chopped_mv = 1e3*(state_a-state_b)/2
let offset_residual_uv = 1e6*(state_a+state_b)/2
echo "offset_state_a_mv = $&offset_state_a_mv"
echo "offset_state_b_mv = $&offset_state_b_mv"
echo "offset_chopped_mv = $&offset_chopped_mv"
echo "offset_residual_uv = $&offset_residual_uv"

* average the input currents and the supply over cycles 4 to 11, whole chopper periods
meas tran charge_p integ i(vsense_p) from=1.6m to=4.8m
meas tran charge_n integ i(vsense_n) from=1.6m to=4.8m
meas tran charge_supply integ i(vdda) from=1.6m to=4.8m
let input_difference_pa = 1e12*(charge_p-charge_n)/3.2m
let input_mean_pa = 1e12*(charge_p+charge_n)/2/3.2m
let idd_na = -1e9*charge_supply/3.2m
echo "input_difference_pa = $&input_difference_pa"
echo "input_mean_pa = $&input_mean_pa"
echo "idd_na = $&idd_na"
.endc
.end
