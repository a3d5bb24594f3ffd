replica mismatch: two stages and the replicas under device mismatch, on one set of bias lines
.include corner.spi
.include dampix_gain.spice
.include replicas.spice

Vsup avdd 0 {vdd}

* BIAS MIRRORS, AS IN THE GAIN BENCH
.include mirrors.spice

XA vqa vqa vbp vcp vcn avdd 0 dampix_gain
XB vqb vqb vbp vcp vcn avdd 0 dampix_gain
XCOPIES vqc vqc vbp vcp vcn avdd 0 replica_copies
XWIDE vqw vqw vbp vcp vcn avdd 0 replica_wide

* The netlist is sourced again for every sample, because the kit draws its agauss values when
* the netlist is read. Seeds run from 1 to 40.
.control
set num_threads=1
let sample = 0
dowhile sample < 40
  let seed = sample + 1
  setseed $&seed
  mc_source
  op
  let pair = 1000*(v(vqa) - v(vqb))
  let copies = 1000*(v(vqa) - v(vqc))
  let wide = 1000*(v(vqa) - v(vqw))
  echo "seed = $&seed"
  echo "pair_mv = $&pair"
  echo "copies_mv = $&copies"
  echo "wide_mv = $&wide"
  destroy all
  let sample = sample + 1
end
.endc
.end
