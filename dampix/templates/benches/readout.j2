{% macro controls(vref, ramp, lines, cell) %}
* CONTROL LINES
Von on 0 {vdd}
Vvref vref 0 {{ vref }}
Vramp ramp 0 {{ ramp }}
Vcds cds 0 0
Vcds_b cds_b 0 {vdd}
Vrst_b rst_b 0 0
Vsfb sfb 0 0
Vvab vab 0 0
Vphi1 phi1 0 {vdd}
Vphi2 phi2 0 0
{% for k in [1, 2, 3, 4] %}
Vsel{{ k }} sel{{ k }} 0 0
Vsel{{ k }}_b sel{{ k }}_b 0 {vdd}
{% endfor %}
{% for name, text in lines %}
V{{ name }} {{ name }} 0 {{ text }}
{% endfor %}

* OUTPUT LEVELS
Bhalf half 0 V=v(cmp_{{ cell }}) - 0.5*v(on)
Bhigh high_mark 0 V=v(cmp_{{ cell }}) - 0.75*v(on)
Blow low_mark 0 V=v(cmp_{{ cell }}) - 0.1*v(on)
{% endmacro %}

{% macro settings(trip_v, cell, move, max_step, reltol) %}
* The ramp rests at 1.5 V, inside the range that C's left-plate transmission gate passes. Outside
* its measured rises it rises at {{ move }} V/us at most: a cell whose auto-zero never closes trips
* during a faster move, and its output then fell so fast that ngspice stopped on a time step too
* small.
* Gear integration, because the trapezoidal rule rings on the state node while the stage drives
* it through the node switch at time steps far above that switch's time constant. The maximum
* time step and the print step are {{ max_step }} ns and the relative tolerance is {{ reltol }}, chosen from
* their spread at tt and ff_cold (note "Read and conversion of dampix_cell", "Time step and
* tolerance"). At ngspice's default of 1e-3 the trip errors of a level moved by 0.2 mV between
* time steps, and the offset at ff_cold read 0.2 mV low.
.option method=gear reltol={{ reltol }}

* The stage input starts at the specified auto-zero level. A cell whose auto-zero never closes has
* no DC path on its input, and its operating point at ff_cold ended with every node NaN. The intact
* cell's auto-zero is closed from the start, and its input settles within 1 uV of its own level
* about 0.45 us later, before auto-zero opens.
.ic v(x{{ cell }}.in)={{ trip_v }}
{% endmacro %}

{% macro analysis(max_step, stop_ns, measures) %}
.control
set num_threads=1
tran {{ max_step }}n {{ stop_ns }}n 0 {{ max_step }}n
meas tran supply_v find v(on) at=1n
{% for name, text in measures %}
meas tran {{ name }} {{ text }}
{% endfor %}
.endc
.end
{% endmacro %}
