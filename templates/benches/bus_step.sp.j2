{% import "benches/tap.j2" as bench -%}
{{ bench.header("bus_step", "the bus current steps from minus to plus m = " ~ modulation_index ~ " at the clock edge that starts a sampling phase 1, one tap with its keeper", sizing_path, includes) }}

{{ bench.supplies(reference, ibias_ua, [""]) }}
ven en 0 {vdd}
vclk clk 0 {{ clock }}

* signal current, minus m through the first period, then plus m from the edge that starts the second sampling phase 1
iinp 0 inp pwl(0 0 {{ ramp_ns[0] }}n 0 {{ ramp_ns[1] }}n {{ -current_ua }}u {{ input_step_ns }}n {{ -current_ua }}u {{ input_step_ns + edge_ns }}n {{ current_ua }}u)
iinn 0 inn pwl(0 0 {{ ramp_ns[0] }}n 0 {{ ramp_ns[1] }}n {{ current_ua }}u {{ input_step_ns }}n {{ current_ua }}u {{ input_step_ns + edge_ns }}n {{ -current_ua }}u)
xkeep inp inn samp 0 vdd 0 sitap_keep

{{ bench.tap("", tap, "inp", "inn", "outp", "outn", quiescent_v=quiescent_v) }}
voutp outp 0 {{ quiescent_v }}
voutn outn 0 {{ quiescent_v }}

.control
set num_threads=1
{{ bench.transient(step_ns, stop_ns, max_step_ns, reltol) }}
meas tran outp_held avg i(voutp) from={{ window_ns[0] }}n to={{ window_ns[1] }}n
meas tran outn_held avg i(voutn) from={{ window_ns[0] }}n to={{ window_ns[1] }}n
meas tran inp_high_v max v(inp) from={{ input_step_ns }}n
meas tran inp_low_v min v(inp) from={{ input_step_ns }}n
meas tran inn_high_v max v(inn) from={{ input_step_ns }}n
meas tran inn_low_v min v(inn) from={{ input_step_ns }}n
print inp_high_v inp_low_v inn_high_v inn_low_v
{{ bench.rails(["inp", "inn"], "bus_step", ramp_ns[0]) }}
* Current out of outp flows into voutp's positive node, so plus m reads positive
let error_pct = 100 * ((outp_held - outn_held) / (2 * {{ current_ua }}e-6) - 1)
if rails > 0.5
  print error_pct
else
  echo "bus_step: an input node left the rails, so no error is printed"
end
.endc
.end
