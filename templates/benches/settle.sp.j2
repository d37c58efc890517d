{% import "benches/tap.j2" as bench -%}
{{ bench.header(name, "a step from minus to plus m = " ~ modulation_index ~ " into one tap on the FIR's loaded bus, the memory gates written for dibtap.measure", sizing_path, includes, "settle") }}

{{ bench.supplies(reference, ibias_ua, [""]) }}
ven en 0 {vdd}
vclk clk 0 {{ clock }}

* signal current, minus m while the first period samples, then plus m while the tap holds
iinp 0 inp pwl(0 0 {{ ramp_ns[0] }}n 0 {{ ramp_ns[1] }}n {{ -current_ua }}u {{ step_ns_at }}n {{ -current_ua }}u {{ step_ns_at + 1 }}n {{ current_ua }}u)
iinn 0 inn pwl(0 0 {{ ramp_ns[0] }}n 0 {{ ramp_ns[1] }}n {{ current_ua }}u {{ step_ns_at }}n {{ current_ua }}u {{ step_ns_at + 1 }}n {{ -current_ua }}u)
xkeep inp inn samp 0 vdd 0 sitap_keep

* the other taps of the FIR's input bus and its wire, {{ bus_load_ff }} fF a line
cbusp inp 0 {{ bus_load_ff }}f
cbusn inn 0 {{ bus_load_ff }}f

{{ bench.tap("", tap, "inp", "inn", "outp", "outn", quiescent_v=quiescent_v) }}
voutp outp 0 {{ quiescent_v }}
voutn outn 0 {{ quiescent_v }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{{ bench.transient(step_ns, stop_ns, max_step_ns, reltol) }}

* Start where the second sampling phase 1 rises and end {{ read_before_ns }} ns before its advanced phase 1 falls.
* The gate moves by millivolts while samp is still above 90 % of the supply, so a crossing
* of samp would read the final value inside the switch's pedestal.
let half_supply = 0.5 * @vvdd[dc]
meas tran settle_start when v(samp)=$&half_supply rise=2
meas tran settle_fall when v(samp)=$&half_supply fall=2
let settle_end = settle_fall - {{ read_before_ns }}e-9
print settle_start settle_end
{{ bench.rails(["inp", "inn"], "settle", ramp_ns[0]) }}
if rails > 0.5
  wrdata settle_gate.txt v(xtap.xcore.xhalf_a.gn) v(xtap.xcore.xhalf_b.gn)
else
  echo "settle: an input node left the rails, so no waveform is written"
end
.endc
.end
