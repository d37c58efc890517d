{% import "benches/tap.j2" as bench -%}
{{ bench.header("hold8", "one tap samples plus m = " ~ modulation_index ~ " once and holds it for " ~ holds ~ " periods with sel low, the input still driven", sizing_path, includes) }}

{{ bench.supplies(reference, ibias_ua, [""]) }}
ven en 0 {vdd}
vclk clk 0 {{ clock }}

* signal current and the keeper that takes it while the tap holds
iinp 0 inp pwl(0 0 {{ ramp_ns[0] }}n 0 {{ ramp_ns[1] }}n {{ current_ua }}u)
iinn 0 inn pwl(0 0 {{ ramp_ns[0] }}n 0 {{ ramp_ns[1] }}n {{ -current_ua }}u)
xkeep inp inn samp 0 vdd 0 sitap_keep

{{ bench.tap("", tap, "inp", "inn", "outp", "outn", quiescent_v=quiescent_v) }}
voutp outp 0 {{ quiescent_v }}
voutn outn 0 {{ quiescent_v }}

.control
set num_threads=1
{{ bench.transient(step_ns, stop_ns, max_step_ns, reltol) }}
meas tran first_p avg i(voutp) from={{ first[0] }}n to={{ first[1] }}n
meas tran first_n avg i(voutn) from={{ first[0] }}n to={{ first[1] }}n
meas tran last_p avg i(voutp) from={{ last[0] }}n to={{ last[1] }}n
meas tran last_n avg i(voutn) from={{ last[0] }}n to={{ last[1] }}n
meas tran inp_low min v(inp) from={{ ramp_ns[0] }}n
meas tran inp_high max v(inp) from={{ ramp_ns[0] }}n
meas tran inn_low min v(inn) from={{ ramp_ns[0] }}n
meas tran inn_high max v(inn) from={{ ramp_ns[0] }}n
let held_change_pct = 100 * ((last_p - last_n) - (first_p - first_n)) / (first_p - first_n)
print held_change_pct inp_low inp_high inn_low inn_high
.endc
.end
