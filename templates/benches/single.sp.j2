{% import "benches/tap.j2" as bench -%}
{{ bench.header("single", "one tap at code 011111 and one at 111111, DC input of plus and minus m = " ~ modulation_index, sizing_path, includes) }}

{{ bench.supplies(reference, ibias_ua, taps) }}
ven en 0 {vdd}
vclk clk 0 {{ clock }}
{% for name, tap in taps.items() %}

* {{ name }}: plus into inp, outputs on the quiescent input voltage
iinp{{ name }} 0 inp{{ name }} pwl(0 0 {{ ramp_ns[0] }}n 0 {{ ramp_ns[1] }}n {{ current_ua }}u)
iinn{{ name }} 0 inn{{ name }} pwl(0 0 {{ ramp_ns[0] }}n 0 {{ ramp_ns[1] }}n {{ -current_ua }}u)
xkeep{{ name }} inp{{ name }} inn{{ name }} samp{{ name }} 0 vdd 0 sitap_keep
{{ bench.tap(name, tap, "inp" ~ name, "inn" ~ name, "outp" ~ name, "outn" ~ name, quiescent_v=quiescent_v) }}
voutp{{ name }} outp{{ name }} 0 {{ quiescent_v }}
voutn{{ name }} outn{{ name }} 0 {{ quiescent_v }}
{% endfor %}

.control
set num_threads=1
{{ bench.transient(step_ns, stop_ns, max_step_ns, reltol) }}
{% for name in taps %}
meas tran outp_{{ name }} avg i(voutp{{ name }}) from={{ window_ns[0] }}n to={{ window_ns[1] }}n
meas tran outn_{{ name }} avg i(voutn{{ name }}) from={{ window_ns[0] }}n to={{ window_ns[1] }}n
{% endfor %}
{{ bench.rails(["inpplus", "innplus", "inpminus", "innminus"], "single", ramp_ns[0]) }}
* Current out of outp flows into voutp's positive node, so it reads positive.
let gain_plus = (outp_plus - outn_plus) / (2 * {{ current_ua }}e-6)
let gain_minus = (outp_minus - outn_minus) / (2 * {{ current_ua }}e-6)
if rails > 0.5
  print gain_plus gain_minus
else
  echo "single: an input node left the rails, so no gain is printed"
end
.endc
.end
