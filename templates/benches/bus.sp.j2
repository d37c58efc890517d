{% import "benches/tap.j2" as bench -%}
{{ bench.header("bus", "two taps and one keeper on one input bus, A samples in the first period and B in the second", sizing_path, includes) }}

{{ bench.supplies(reference, ibias_ua, taps) }}
ven en 0 {vdd}
vclk clk 0 {{ clock }}

* bus current, {{ first_ua }} uA in the first period and {{ second_ua }} uA in the second, stepped while the keeper holds the bus
iinp 0 inp pwl(0 0 {{ ramp_ns[0] }}n 0 {{ ramp_ns[1] }}n {{ first_ua }}u {{ input_step_ns }}n {{ first_ua }}u {{ input_step_ns + 1 }}n {{ second_ua }}u)
iinn 0 inn pwl(0 0 {{ ramp_ns[0] }}n 0 {{ ramp_ns[1] }}n {{ -first_ua }}u {{ input_step_ns }}n {{ -first_ua }}u {{ input_step_ns + 1 }}n {{ -second_ua }}u)

* one keeper for the bus, closed while neither samp is high
xkeep inp inn {% for name in taps %}samp{{ name }} {% endfor %}vdd 0 sitap_keep
{% for name, tap in taps.items() %}

{{ bench.tap(name, tap, "inp", "inn", "outp" ~ name, "outn" ~ name, quiescent_v=quiescent_v) }}
voutp{{ name }} outp{{ name }} 0 {{ quiescent_v }}
voutn{{ name }} outn{{ name }} 0 {{ quiescent_v }}
{% endfor %}

.control
set num_threads=1
{{ bench.transient(step_ns, stop_ns, max_step_ns, reltol) }}
{% for name, tap, window in reads %}
meas tran {{ name }}_p avg i(voutp{{ tap }}) from={{ window[0] }}n to={{ window[1] }}n
meas tran {{ name }}_n avg i(voutn{{ tap }}) from={{ window[0] }}n to={{ window[1] }}n
{% endfor %}
{{ bench.rails(["inp", "inn"], "bus", ramp_ns[0]) }}
let share = (b_second_p - b_second_n) / (2 * {{ second_ua }}e-6)
let holding_change_pct = 100 * ((a_second_p - a_second_n) - (a_first_p - a_first_n)) / (2 * {{ first_ua }}e-6)
if rails > 0.5
  print share holding_change_pct
else
  echo "bus: an input node left the rails, so no share is printed"
end
.endc
.end
