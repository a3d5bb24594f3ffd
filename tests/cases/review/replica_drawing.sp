replica drawing: auto-zero level of a four-times replica against the stage, without mismatch
.include corner.spi
.include dampix_gain.spice
.include replicas.spice

Vsup avdd 0 {vdd}

* BIAS MIRRORS, AS IN THE GAIN BENCH
.include mirrors.spice

* Stage and replicas on one set of bias lines, each auto-zeroed
XSTAGE vq_stage vq_stage vbp vcp vcn avdd 0 dampix_gain
XCOPIES vq_copies vq_copies vbp vcp vcn avdd 0 replica_copies
XWIDE vq_wide vq_wide vbp vcp vcn avdd 0 replica_wide

.control
set num_threads=1
op
let copies = 1000*(v(vq_stage) - v(vq_copies))
let wide = 1000*(v(vq_stage) - v(vq_wide))
let stage = v(vq_stage)
echo "vq_stage_v = $&stage"
echo "copies_offset_mv = $&copies"
echo "wide_offset_mv = $&wide"
.endc
.end
