{% import "benches/tap.j2" as bench -%}
{% if form == "registers" -%}
{{ bench.header(name, "one sample of m = " ~ modulation_index ~ " held while the registers step through the " ~ slots | length ~ " codes, one a period", sizing_path, includes, "code_long") }}
{% else -%}
{{ bench.header(name, "a new sample of m = " ~ modulation_index ~ " every period, read at each of the " ~ slots | length ~ " codes in turn", sizing_path, includes, "code_long") }}
{% endif %}

{{ bench.supplies(reference, ibias_ua, [""]) }}
ven en 0 {vdd}
vclk clk 0 {{ clock }}

* signal current, plus into inp, and the keeper of that bus
iinp 0 inp pwl(0 0 {{ ramp_ns[0] }}n 0 {{ ramp_ns[1] }}n {{ current_ua }}u)
iinn 0 inn pwl(0 0 {{ ramp_ns[0] }}n 0 {{ ramp_ns[1] }}n {{ -current_ua }}u)
xkeep inp inn samp 0 vdd 0 sitap_keep

{{ bench.tap("", tap, "inp", "inn", "outp", "outn", quiescent_v=quiescent_v) }}
voutp outp 0 {{ quiescent_v }}
voutn outn 0 {{ quiescent_v }}

.control
set num_threads=1
{{ bench.transient(step_ns, stop_ns, max_step_ns, reltol) }}
{{ bench.rails(["inp", "inn"], name, ramp_ns[0]) }}
{% for slot in slots -%}
meas tran code{{ loop.index0 }}_p avg i(voutp) from={{ slot[0] }}n to={{ slot[1] }}n
meas tran code{{ loop.index0 }}_n avg i(voutn) from={{ slot[0] }}n to={{ slot[1] }}n
{% endfor -%}
if rails > 0.5
{% for slot in slots -%}
let code{{ loop.index0 }} = code{{ loop.index0 }}_p - code{{ loop.index0 }}_n
{% endfor -%}
print {% for slot in slots %}code{{ loop.index0 }} {% endfor %}

else
echo "{{ name }}: an input node left the rails, so no code is printed"
end
.endc
.end
