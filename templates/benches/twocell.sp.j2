{% import "benches/tap.j2" as bench -%}
{{ bench.header("twocell", "two taps in a delay line at code " ~ code ~ ", DC inputs of plus and minus m = " ~ modulation_index, sizing_path, includes) }}

{{ bench.supplies(reference, ibias_ua, ["1", "2"] + ([] if load_bias == "copied" else ["load"])) }}
ven en 0 {vdd}
vclk clk 0 {{ clock }}

* signal current, plus into inp and minus into inn, and the keeper of that bus
iinp 0 inp pwl(0 0 {{ ramp_ns[0] }}n 0 {{ ramp_ns[1] }}n {{ current_ua }}u)
iinn 0 inn pwl(0 0 {{ ramp_ns[0] }}n 0 {{ ramp_ns[1] }}n {{ -current_ua }}u)
xkeep inp inn samp1 0 vdd 0 sitap_keep

{{ bench.tap("1", taps["1"], "inp", "inn", "busp", "busn", quiescent_v=quiescent_v) }}

{{ bench.tap("2", taps["2"], "busp", "busn", "outp", "outn", quiescent_v=quiescent_v) }}

{{ bench.load(control_ports, quiescent_v, load_bias, "tap2") }}

.control
set num_threads=1
{{ bench.transient(step_ns, stop_ns, max_step_ns, reltol) }}
meas tran outp_a avg i(vsensep) from={{ window_ns[0] }}n to={{ window_ns[1] }}n
meas tran outn_a avg i(vsensen) from={{ window_ns[0] }}n to={{ window_ns[1] }}n
{{ bench.rails(["inp", "inn"], "twocell", ramp_ns[0]) }}
let error_signed_pct = 100 * ((outp_a - outn_a) / (2 * {{ current_ua }}e-6) - 1)
let error_pct = abs(error_signed_pct)
if rails > 0.5
  print error_pct error_signed_pct
else
  echo "twocell: an input node left the rails, so no error is printed"
end
.endc
.end
