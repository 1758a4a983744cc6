LNA replica bias loop, opened at the OTA output, codes 0 and 7
.include spice/coil.spice
.options method=gear reltol=1e-4
.param code=0

* supply, and the bench's own supply for the reference and pins
Vsupply vdd 0 {vdd}
Vbench bench 0 {vdd}
Iref bench iref 20u
Rref bench iref 100meg
Vtrim0 pin0 0 {vdd*(code-2*floor(code/2))}
Vtrim1 pin1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim2 pin2 0 {vdd*floor(code/4)}
Rtrim0 pin0 t0 1k
Rtrim1 pin1 t1 1k
Rtrim2 pin2 t2 1k

* lna_top and lna_core wired as in spice/, but with the loop opened between ota and pg
Rsource rfin 0 50
xlg rfin g1 coil l=7n
xls s1 0 coil l=0.6n
xld d1 vdd coil l=2n
xstage1 g1 s1 d1 va vdd 0 lna_stage1
xstage2 d1 vg2 o2 vdd 0 lna_stage2
xbias iref t0 t1 t2 va vg2 vbn ota pg vdd 0 lna_bias
xstartup iref va pg vdd 0 lna_startup
xbuffer o2 vbn rfout vdd 0 lna_buffer
Rload rfout 0 50

* voltage injection: the OTA output drives pg through this source
Vinject pg ota dc 0 ac 1

.control
set numdgt=10
foreach trim 0 7
  alterparam code=$trim
  reset
  op
  let balance_mv = (v(va) - v(xbias.r)) * 1000
  echo "balance_mv_code$trim = $&balance_mv"
  ac dec 40 10 10g
  let loop_gain = -v(ota) / v(pg)
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac unity_hz when loop_db=0 fall=1
  meas ac phase_at_unity find loop_phase at=unity_hz
  let margin = 180 + phase_at_unity
  echo "margin_deg_code$trim = $&margin"
  set margin$trim = "$&margin"
end
let margin_low = $margin0
let margin_high = $margin7
let phase_margin_deg = margin_low
if margin_high < margin_low
  let phase_margin_deg = margin_high
end
print phase_margin_deg
.endc
.end
