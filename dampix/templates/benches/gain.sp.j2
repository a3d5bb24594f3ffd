dampix gain bench: gain stage K auto-zeroed, open loop and in the CDS write loop
.lib cornerMOShv.lib mos_{{ corner.process }}
.include {{ cells }}/dampix_gain.spice
{% if own %}
.param vdd={{ corner.vdd }}
.temp {{ corner.temp }}
{% endif %}

* SUPPLY AND CELL PIN
Vsup avdd 0 {vdd}
Vidd avdd avdd_dut 0
Vidd_cds avdd avdd_cds 0

* BIAS MIRRORS
Ibp vbp 0 {{ bias_ua }}u
XBP vbp vbp avdd avdd {{ b.vbp.model }} w={{ b.vbp.w }}u l={{ b.vbp.l }}u ng=1 m=1
Icp vcp 0 {{ bias_ua }}u
XCP vcp vcp avdd avdd {{ b.vcp.model }} w={{ b.vcp.w }}u l={{ b.vcp.l }}u ng=1 m=1
Icn avdd vcn {{ bias_ua }}u
XCN vcn vcn 0 0 {{ b.vcn.model }} w={{ b.vcn.w }}u l={{ b.vcn.l }}u ng=1 m=1

* OPEN LOOP
* The DC loops are closed through buffered resistors, so that it never loads the output.
XDUT in out vbp vcp vcn avdd_dut 0 dampix_gain
Cload out 0 {{ load_ff }}f
Edc hold 0 out 0 1
Rdc hold in 1e9
Cac in drive 1
Vac drive 0 dc 0 ac 1

* CDS WRITE LOOP
* C from the follower output (AC ground), C_F as feedback. The loop is broken at the gate
* with voltage and then current injection, because the gate capacitance is not small against
* the capacitors, so one injection alone reads the loop gain about 1 dB high near unity gain.
XCDS gate cmp vbp vcp vcn avdd_cds 0 dampix_gain
Cload_cds cmp 0 {{ load_ff }}f
Ccds ret 0 {{ c_ff }}f
Cfb cmp ret {{ cf_ff }}f
Edc_cds hold_cds 0 cmp 0 1
Rdc_cds hold_cds ret 1e15
Vprobe ret inject 0
Vinj gate inject dc 0 ac 1
Iinj 0 inject dc 0 ac 0

.control
set num_threads=1
{% if probe %}
op
{% for device in probe %}
print {% for quantity in ['gm', 'gmb', 'gds'] %}@n.xdut.{{ device.name }}.n{{ device.model }}[{{ quantity }}] {% endfor %}

{% endfor %}
{% endif %}
ac dec 20 0.1 1g
meas ac dc_gain_db find vdb(out) at=1
let voltage_ratio = -v(ret)/v(gate)

alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 0.1 1g
let current_ratio = i(vprobe)/i(vinj)
let voltage_ratio = ac1.voltage_ratio
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_gain_db find loop_db at=1
meas ac unity_hz when loop_db=0
meas ac loop_deg_unity find loop_deg at=unity_hz
let phase_margin_deg = 180 + loop_deg_unity
print phase_margin_deg
.endc
.end
