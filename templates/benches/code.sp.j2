{% import "benches/tap.j2" as bench -%}
{{ bench.header(name, "one sample of m = " ~ modulation_index ~ " into the analog core, then each of the " ~ slots | length ~ " codes in turn while it holds", sizing_path, includes, "code") }}

{{ bench.supplies(reference, ibias_ua, [""]) }}
ven en 0 {vdd}

* signal current, plus into inp, and the keeper of that bus on the gate switch line
iinp 0 inp pwl(0 0 {{ ramp_ns[0] }}n 0 {{ ramp_ns[1] }}n {{ current_ua }}u)
iinn 0 inn pwl(0 0 {{ ramp_ns[0] }}n 0 {{ ramp_ns[1] }}n {{ -current_ua }}u)
xkeep inp inn gate 0 vdd 0 sitap_keep

* core, its registered lines from the bench, its outputs on the quiescent input voltage
{% for line in order -%}
v{{ line }} {{ line }} 0 {{ lines[line] }}
{% endfor -%}
xtap inp inn outp outn dump ibias en {{ order | join(" ") }} vdd 0 sitap_core
voutp outp 0 {{ quiescent_v }}
voutn outn 0 {{ quiescent_v }}
.ic {% for half in ("a", "b") %}{% for gate in ("gn", "gp") %}v(xtap.xhalf_{{ half }}.{{ gate }})={{ quiescent_v }} {% endfor %}{% endfor %}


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
