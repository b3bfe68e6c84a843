Rouvel crowbar: current of vdd_det while mem ramps at 1 V/ms to the switching point and rests there, every code

.include ../cells/core.spice
.include lib/synapse.sp

.param code3=0 code2=0 code1=0 code0=0 vsw=0.4
.csparam vsup_c={vdd}

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vdet vdd_det 0 {vdd}
vbench vbench 0 1.5
xiref iref vbench 0 refsink iset=10n
xbias vdd 0 iref vbpc vbn bias

* CORE
xcore vdd vdd_det 0 mem iref vbn trim3 trim2 trim1 trim0 rst spike core
cspike spike 0 100f
* the mirror's output cascode and the leak load mem in the neuron
cmem_load mem 0 5f

* MEMBRANE DRIVE: 50 mV below the switching point, 50 us ramp (1 V/ms), 20 us rest
vlevel level 0 {vsw}
vramp drive level pwl(0 -0.05 5u -0.05 55u 0 75u 0)
rdrive drive mem 100

* TRIM AND RESET
vtrim3 trim3_src 0 {code3*vdd}
vtrim2 trim2_src 0 {code2*vdd}
vtrim1 trim1_src 0 {code1*vdd}
vtrim0 trim0_src 0 {code0*vdd}
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
rrst rst 0 1k


.control
set wr_singlescale
set wr_vecnames
let half = vsup_c / 2
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = $code
  let bit3 = floor(value/8)
  let bit2 = floor(value/4) - 2*floor(value/8)
  let bit1 = floor(value/2) - 2*floor(value/4)
  let bit0 = value - 2*floor(value/2)
  alterparam code3 = $&bit3
  alterparam code2 = $&bit2
  alterparam code1 = $&bit1
  alterparam code0 = $&bit0
  reset
  dc vlevel 0.05 1.0 2m
  meas dc switch_v find v(mem) when v(xcore.det2)=half rise=1
  alterparam vsw = $&switch_v
  reset
  tran 10n 75u 0 50n
  wrdata detector_{$code}.txt i(vdet) v(mem) v(xcore.det2)
  echo "switch_v_$code = $&switch_v"
end
.endc
.end
