{% import "benches/tap.j2" as bench -%}
{{ bench.header(name, "the core samples zero input " ~ samples ~ " times with a seeded random current at each input node, the held samples written for dibtap.measure", sizing_path, includes) }}

{{ bench.supplies(reference, ibias_ua, [""]) }}
ven en 0 {vdd}

* Gaussian current at each half's input node, {{ amplitude_na }} nA rms held for {{ noise_step_ns }} ns, sized from the noise bench's total
* It is trrandom rather than trnoise, because only trrandom repeats from the seed.
.option seed={{ seed }}
* The memory devices' channel noise is a drain current that the cascode passes to the input node,
* so a source there meets the same loop and the same switch opening as the devices' own noise.
inoise_a 0 inp dc 0 trrandom(2 {{ noise_step_ns }}n 0 {{ amplitude_na }}n 0)
inoise_b 0 inn dc 0 trrandom(2 {{ noise_step_ns }}n 0 {{ amplitude_na }}n 0)
xkeep inp inn samp 0 vdd 0 sitap_keep

* ideal phase and bit lines, sampling every period at code 011111
{% for line, wave in lines.items() %}
v{{ line }} {{ line }} 0 {{ wave }}
{% endfor %}
xcore inp inn outp outn dump ibias en {{ control_ports | join(" ") }} direct swap vdd 0 sitap_core
voutp outp 0 {{ quiescent_v }}
voutn outn 0 {{ quiescent_v }}

.control
set num_threads=1
{{ bench.transient(step_ns, stop_ns, max_step_ns, reltol) }}
{% for window in windows %}
meas tran held{{ loop.index0 }}_p avg i(voutp) from={{ window[0] }}n to={{ window[1] }}n
meas tran held{{ loop.index0 }}_n avg i(voutn) from={{ window[0] }}n to={{ window[1] }}n
{% endfor %}
{{ bench.rails(["inp", "inn"], "ktc_static", 1.0) }}
if rails > 0.5
{% for window in windows %}
  let held{{ loop.index0 }} = held{{ loop.index0 }}_p - held{{ loop.index0 }}_n
  print held{{ loop.index0 }}
{% endfor %}
else
  echo "ktc_static: an input node left the rails, so no sample is printed"
end
.endc
.end
