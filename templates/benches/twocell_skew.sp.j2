{% import "benches/tap.j2" as bench -%}
{{ bench.header("twocell_skew_" ~ order, "two taps at code 011111, the first sampling while clk is " ~ order ~ ", the receiver's clock " ~ skew_ns ~ " ns late", sizing_path, includes, "twocell_skew") }}

{{ bench.supplies(reference, ibias_ua, ["1", "2"]) }}
ven en 0 {vdd}
vclk clk 0 {{ clock }}
vclklate clklate 0 {{ late_clock }}

* signal current and the keeper of that bus
iinp 0 inp pwl(0 0 {{ ramp_ns[0] }}n 0 {{ ramp_ns[1] }}n {{ current_ua }}u)
iinn 0 inn pwl(0 0 {{ ramp_ns[0] }}n 0 {{ ramp_ns[1] }}n {{ -current_ua }}u)
xkeep inp inn samp1 0 vdd 0 sitap_keep

{{ bench.tap("1", taps["1"], "inp", "inn", "busp", "busn", quiescent_v=quiescent_v) }}

{{ bench.tap("2", taps["2"], "busp", "busn", "outp", "outn", quiescent_v=quiescent_v) }}

* The receiver's outputs sit on the quiescent input voltage, as the skew acts at the handover between the taps.
voutp outp 0 {{ quiescent_v }}
voutn outn 0 {{ quiescent_v }}

.control
set num_threads=1
{{ bench.transient(step_ns, stop_ns, max_step_ns, reltol) }}
meas tran outp_a avg i(voutp) from={{ window_ns[0] }}n to={{ window_ns[1] }}n
meas tran outn_a avg i(voutn) from={{ window_ns[0] }}n to={{ window_ns[1] }}n
{{ bench.rails(["inp", "inn"], "twocell_skew", ramp_ns[0]) }}
let error_pct = abs(100 * ((outp_a - outn_a) / (2 * {{ current_ua }}e-6) - 1))
if rails > 0.5
  print error_pct
else
  echo "twocell_skew: an input node left the rails, so no error is printed"
end
.endc
.end
