{% import "benches/tap.j2" as bench -%}
{{ bench.header("disabled", "a tap with en low and code 011111 on the input and output buses of a live tap, beside the same live tap alone", sizing_path, includes) }}

{{ bench.supplies(reference, ibias_ua, taps) }}
ven en 0 {vdd}
voff off 0 0
vclk clk 0 {{ clock }}
{% for name in ("live", "alone") %}

* {{ name }} tap with its input, keeper and output bus
iinp{{ name }} 0 inp{{ name }} pwl(0 0 {{ ramp_ns[0] }}n 0 {{ ramp_ns[1] }}n {{ current_ua }}u)
iinn{{ name }} 0 inn{{ name }} pwl(0 0 {{ ramp_ns[0] }}n 0 {{ ramp_ns[1] }}n {{ -current_ua }}u)
xkeep{{ name }} inp{{ name }} inn{{ name }} samp{{ name }} 0 vdd 0 sitap_keep
{{ bench.tap(name, taps[name], "inp" ~ name, "inn" ~ name, "busp" ~ name, "busn" ~ name, quiescent_v=quiescent_v) }}
voutp{{ name }} busp{{ name }} 0 {{ quiescent_v }}
voutn{{ name }} busn{{ name }} 0 {{ quiescent_v }}
{% endfor %}

* the disabled tap on both buses of the live tap, so the keeper must hold the input bus without it
{{ bench.tap("off", taps["off"], "inplive", "innlive", "busplive", "busnlive", en="off", quiescent_v=quiescent_v) }}

.control
set num_threads=1
{{ bench.transient(step_ns, stop_ns, max_step_ns, reltol) }}
{% for name in ("live", "alone") %}
meas tran {{ name }}_p avg i(voutp{{ name }}) from={{ window_ns[0] }}n to={{ window_ns[1] }}n
meas tran {{ name }}_n avg i(voutn{{ name }}) from={{ window_ns[0] }}n to={{ window_ns[1] }}n
{% endfor %}
{{ bench.rails(["inplive", "innlive"], "disabled", ramp_ns[0]) }}
print inplive_low inplive_high innlive_low innlive_high
let live_change_pct = 100 * ((live_p - live_n) - (alone_p - alone_n)) / (alone_p - alone_n)
if rails > 0.5
  print live_change_pct
else
  echo "disabled: an input node of the live tap left the rails, so no change is printed"
end
.endc
.end
