{% import "benches/tap.j2" as bench -%}
{{ bench.header("enable", "en rises with the clock running and a DC input of m = " ~ modulation_index ~ ", the held outputs written for dibtap.measure", sizing_path, includes) }}

{{ bench.supplies(reference, ibias_ua, [""]) }}
ven en 0 pwl(0 0 {{ enable_ns }}n 0 {{ enable_ns + 1 }}n {vdd})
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
let enable_at = {{ enable_ns }}e-9
print enable_at
{% for window in windows %}
meas tran held{{ loop.index0 }}_p avg i(voutp) from={{ window[0] }}n to={{ window[1] }}n
meas tran held{{ loop.index0 }}_n avg i(voutn) from={{ window[0] }}n to={{ window[1] }}n
let held{{ loop.index0 }} = held{{ loop.index0 }}_p - held{{ loop.index0 }}_n
let held_at{{ loop.index0 }} = {{ window[1] }}e-9
print held{{ loop.index0 }} held_at{{ loop.index0 }}
{% endfor %}
.endc
.end
