Leak current over membrane voltage

.include lib/synapse.sp

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
vbench vbench 0 1.5
xiref iref vbench 0 refsink iset=10n

* BLOCKS
xbias vdd 0 iref vbpc vbn vbs bias
xleak 0 mem vbn leak

* estimated gate loads of the other bias consumers
xloadp vdd iref cap_cmim w=5u l=5u
xloadn vbn 0 cap_cmim w=4u l=4u

* MEMBRANE
vmem mem 0 dc 0.3

.option method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15

.control
dc vmem 0.1 0.5 0.01
let ileak = -i(vmem)*1e9
if length(ileak) = 41
  let i_min = vecmin(ileak)
  let i_max = vecmax(ileak)
  echo i_min_na = $&i_min
  echo i_max_na = $&i_max
else
  echo leak sweep failed
end
.endc

.end
