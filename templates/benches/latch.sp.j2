{% import "benches/tap.j2" as bench -%}
{{ bench.header("latch", "a hold in which sel and c change " ~ controller_delay_ns ~ " ns after the edge, with the tap's clock " ~ skew_ns ~ " ns late", sizing_path, includes) }}

{{ bench.supplies(reference, ibias_ua, [""]) }}
ven en 0 {vdd}
vclk clk 0 {{ clock }}

* signal current and the keeper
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
meas tran held_p avg i(voutp) from={{ held[0] }}n to={{ held[1] }}n
meas tran held_n avg i(voutn) from={{ held[0] }}n to={{ held[1] }}n
let held_change_pct = 100 * ((held_p - held_n) - (first_p - first_n)) / (first_p - first_n)
print held_change_pct
.endc
.end
