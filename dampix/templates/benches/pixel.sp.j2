dampix pixel bench: an over-range write, the dim pixel right after it, the brightest light and the follower sweep
{% import 'benches/array.j2' as array %}
{% import 'benches/write.j2' as write %}
{{ write.header(comment) }}
{{ array.models(own, corner, cells) }}
{{ array.periphery(b, stage, bias_ua, instances) }}

{{ array.pixel_periphery(sink, clamp, follower, sf_bias_ua, replica_na, clamp_drop_v, copies) }}

{{ write.controls(vref, lines, light, sweep_pixel, marks) }}

{{ array.cells_of(instances, load_ff) }}

{{ write.analysis(options, max_step, stop_ns, samples, sweep_pixel, sweep_top, sweep_step, sweep_file, cell) }}
