{% macro header(comment) %}
{% for line in comment %}
* {{ line }}
{% endfor %}
{% endmacro %}

{% macro controls(vref, lines, light, sweep_pixel, marks) %}
{% if marks %}
* SAMPLE TIMES
* A source whose corners fall on every sample time makes each one a time point of its own, so that
* no sample is interpolated between time points while the follower still settles.
Vmark mark 0 {{ marks }}
Rmark mark 0 1

{% endif %}
* CONTROL LINES
Von on 0 {vdd}
Vvref vref 0 {{ vref }}
Vramp ramp 0 0
Vcds cds 0 {vdd}
Vcds_b cds_b 0 0
Vphi1 phi1 0 {vdd}
Vphi2 phi2 0 0
{% for name, text in lines %}
V{{ name }} {{ name }} 0 {{ text }}
{% endfor %}

* LIGHT
{% for pixel, text in light %}
Ipd{{ pixel }} pd{{ pixel }} 0 {{ text }}
{% endfor %}
{% if sweep_pixel %}
Rforce pd{{ sweep_pixel }} force 1e15
Vforce force 0 0
{% endif %}
{% endmacro %}

{% macro analysis(options, max_step, stop_ns, samples, sweep_pixel, sweep_top, sweep_step, sweep_file, cell) %}
.control
set num_threads=1
{% if options %}
option {{ options }}
{% endif %}
{% if sweep_pixel %}

* follower sweep at the operating point: photodiode {{ sweep_pixel }} selected and in reset, forced through 1 ohm
alter rforce = 1
dc vforce 0 {{ sweep_top }} {{ sweep_step }}
meas dc supply_v find v(avdd) at=0
wrdata {{ sweep_file }} v(x{{ cell }}.sfo)
alter rforce = 1e15
{% endif %}

tran {{ max_step }}n {{ stop_ns }}n 0 {{ max_step }}n
{% for name, pixel, quantity, time, net in samples %}
meas tran s_{{ name }}_{{ pixel }}_{{ quantity }} find v({{ net }}) at={{ time }}n
{% endfor %}
.endc
.end
{% endmacro %}
