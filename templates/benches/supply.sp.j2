{% import "benches/tap.j2" as bench -%}
{{ bench.header("supply", "quiescent current of one tap with its clock running at zero input, then with en low, first with the clock stopped and then with it running", sizing_path, includes) }}

* supplies, the tap's own through a sense source, and the shared reference as a PMOS output device
vvdd vdd 0 {vdd}
vsupply vdd vddtap 0
ven en 0 pwl(0 {vdd} {{ disable_ns }}n {vdd} {{ disable_ns + 1 }}n 0)
vclk clk 0 {{ clock }}
iref refd 0 {{ ibias_ua }}u
xrefd refd refd vdd vdd {{ reference.model }} w={{ reference.w_um }} l={{ reference.l_um }}
xref refout refd vdd vdd {{ reference.model }} w={{ reference.w_um }} l={{ reference.l_um }}
vreference refout ibias 0

* keeper of the idle input bus, timed by the tap's samp
xkeep inp inn samp 0 vdd 0 sitap_keep

* the tap, sampling every period at code {{ code }}, its outputs on the quiescent input voltage
vphase phase 0 0
{% for line, wave in tap.lines.items() %}
v{{ line }} {{ line }} 0 {{ wave }}
{% endfor %}
xtap inp inn outp outn dump samp ibias en clk phase sel {% for bit in range(6) %}c{{ bit }} {% endfor %}vddtap 0 sitap
voutp outp 0 {{ quiescent_v }}
voutn outn 0 {{ quiescent_v }}

.control
set num_threads=1
{{ bench.transient(step_ns, stop_ns, max_step_ns, reltol) }}
meas tran supply_a avg i(vsupply) from={{ window_ns[0] }}n to={{ window_ns[1] }}n
meas tran reference_a avg i(vreference) from={{ window_ns[0] }}n to={{ window_ns[1] }}n
{{ bench.rails(["inp", "inn"], "supply", ramp_ns[0]) }}
let iq_ua = 1e6 * (supply_a + reference_a)
if rails > 0.5
  print iq_ua
else
  echo "supply: an input node left the rails, so no current is printed"
end

* power-down: en low and clk stopped low, read once the tap has settled
meas tran supply_pd avg i(vsupply) from={{ powerdown_ns[0] }}n to={{ powerdown_ns[1] }}n
meas tran reference_pd avg i(vreference) from={{ powerdown_ns[0] }}n to={{ powerdown_ns[1] }}n
let ipd_stopped_na = 1e9 * (abs(supply_pd) + abs(reference_pd))
print ipd_stopped_na

* power-down with clk running again, over whole periods
meas tran supply_run avg i(vsupply) from={{ running_ns[0] }}n to={{ running_ns[1] }}n
meas tran reference_run avg i(vreference) from={{ running_ns[0] }}n to={{ running_ns[1] }}n
let ipd_running_na = 1e9 * (abs(supply_run) + abs(reference_run))
print ipd_running_na
{{ bench.worse("ipd_na", "ipd_stopped_na", "ipd_running_na") }}
print ipd_na
.endc
.end
