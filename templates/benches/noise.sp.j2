{% import "benches/tap.j2" as bench -%}
{{ bench.header(name, "sampled noise of the core's memory gates with every half sampling at zero input, written for dibtap.measure", sizing_path, includes) }}

{{ bench.supplies(reference, ibias_ua, [""]) }}
ven en 0 {vdd}

* the core held in the sampling state: gate and input switches on, output and dump switches off
xcore inp inn outp outn dump ibias en vdd 0 vdd {% for port in control_ports[3:] %}0 {% endfor %}0 vdd vdd 0 sitap_core
voutp outp 0 {{ quiescent_v }}
voutn outn 0 {{ quiescent_v }}

* held current of each half referred to its gates, gm_N v(gn) + gm_P v(gp) over G_m
* The gains are set in .control from the operating point.
{% for half in ("a", "b") %}
eheld_n{{ half }} heldmid_{{ half }} 0 xcore.xhalf_{{ half }}.gn 0 0.5
eheld_p{{ half }} held_{{ half }} heldmid_{{ half }} xcore.xhalf_{{ half }}.gp 0 0.5
{% endfor %}

* test currents, each switched on alone: into a half's input node, and across each gate switch as its channel noise flows
{% for source in sources %}
itest_{{ source.name }} {{ source.nodes }} dc 0 ac 0
{% endfor %}

* circuit temperature for the switches' thermal term
bkelvin kelvin 0 v=temper+273.15

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
op
let kelvin = v(kelvin)
let signal_ua = {{ current_ua }}
print kelvin signal_ua

* Read G_m, each switch's on-resistance and gm_N and gm_P at {{ low_hz }} Hz.
* A current across a switch circulates through it, so the memory's gates must cancel
* the switch's drop: gm v(gate) sums to zero with v(gate) - v(in) = i R_on.
{% for half in ("a", "b") %}
alter itest_in_{{ half }} acmag=1
ac lin 1 {{ low_hz }} {{ low_hz }}
let g_m_{{ half }} = 1 / real(v({{ inputs[half] }}))
print g_m_{{ half }}
set g_m_{{ half }} = $&g_m_{{ half }}
alter itest_in_{{ half }} acmag=0
{% for side in ("n", "p") %}
alter itest_{{ side }}{{ half }} acmag=1
ac lin 1 {{ low_hz }} {{ low_hz }}
let r_{{ side }}{{ half }} = real(v(xcore.xhalf_{{ half }}.g{{ side }}) - v({{ inputs[half] }}))
let gm_{{ side }}_{{ half }} = -$g_m_{{ half }} * real(v({{ inputs[half] }})) / r_{{ side }}{{ half }}
print r_{{ side }}{{ half }} gm_{{ side }}_{{ half }}
set gm_{{ side }}_{{ half }} = $&gm_{{ side }}_{{ half }}
alter itest_{{ side }}{{ half }} acmag=0
{% endfor %}
let weight_n_{{ half }} = $gm_n_{{ half }} / ($gm_n_{{ half }} + $gm_p_{{ half }})
let weight_p_{{ half }} = 1 - weight_n_{{ half }}
alter eheld_n{{ half }} gain=$&weight_n_{{ half }}
alter eheld_p{{ half }} gain=$&weight_p_{{ half }}
{% endfor %}

* Write |H|^2 from each test current to the differential held voltage over the band
{% for source in sources %}
alter itest_{{ source.name }} acmag=1
ac dec {{ points_per_decade }} {{ band_hz[0] }} {{ band_hz[1] }}
let transfer_{{ source.name }} = mag(v(held_a) - v(held_b))^2
wrdata transfer_{{ source.name }}.txt transfer_{{ source.name }}
alter itest_{{ source.name }} acmag=0
{% endfor %}

* Integrate the differential held noise of every device over the band, in V^2
alter itest_in_a acmag=1
noise v(held_a, held_b) itest_in_a dec {{ points_per_decade }} {{ band_hz[0] }} {{ band_hz[1] }} 1
print all > noise_totals.txt
.endc
.end
