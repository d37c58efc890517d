{% import "benches/tap.j2" as bench -%}
{{ bench.header(name, "a coherent sine of m = " ~ modulation_index ~ " into one tap at code 011111, " ~ samples ~ " held samples written for dibtap.measure", sizing_path, includes, "fft") }}

{{ bench.supplies(reference, ibias_ua, [""] + ([] if load_bias == "copied" else ["load"])) }}
ven en 0 {vdd}
vclk clk 0 {{ clock }}

* sine current, {{ cycles }} cycles in {{ samples }} samples, and the keeper of that bus
iinp 0 inp sin(0 {{ current_ua }}u {{ input_hz }} {{ ramp_ns[0] }}n)
iinn 0 inn sin(0 {{ -current_ua }}u {{ input_hz }} {{ ramp_ns[0] }}n)
xkeep inp inn samp 0 vdd 0 sitap_keep

{{ bench.tap("", tap, "inp", "inn", "outp", "outn", quiescent_v=quiescent_v) }}

{{ bench.load(control_ports, quiescent_v, load_bias, "tap") }}

.control
set num_threads=1
{{ bench.transient(step_ns, stop_ns, max_step_ns, reltol) }}
{% for window in windows %}
meas tran held{{ loop.index0 }}_p avg i(vsensep) from={{ window[0] }}n to={{ window[1] }}n
meas tran held{{ loop.index0 }}_n avg i(vsensen) from={{ window[0] }}n to={{ window[1] }}n
{% endfor %}
{{ bench.rails(["inp", "inn"], "fft", ramp_ns[0]) }}
if rails > 0.5
  let input_hz = {{ input_hz }}
  let sample_hz = {{ sample_hz }}
  print input_hz sample_hz
{% for window in windows %}
  let held{{ loop.index0 }} = held{{ loop.index0 }}_p - held{{ loop.index0 }}_n
  print held{{ loop.index0 }}
{% endfor %}
else
  echo "fft: an input node left the rails, so no sample is printed"
end
.endc
.end
