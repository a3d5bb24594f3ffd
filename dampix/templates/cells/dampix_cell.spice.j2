* dampix_cell: four-pixel processing cell (pixels, source follower, CDS capacitor, exchange network, gain stage)
.subckt dampix_cell {{ ports | join(' ') }}
* GAIN STAGE AND AUTO-ZERO
XK in cmp vbp vcp vcn avdd avss dampix_gain
XAZN in az cmp avss {{ az.nmos.switch.model }} w={{ az.nmos.switch.w }}u l={{ az.nmos.switch.l }}u ng=1 m=1
XAZP in az_b cmp avdd {{ az.pmos.switch.model }} w={{ az.pmos.switch.w }}u l={{ az.pmos.switch.l }}u ng=1 m=1
XAZDN in az_b in avss {{ az.nmos.dummy.model }} w={{ az.nmos.dummy.w }}u l={{ az.nmos.dummy.l }}u ng=1 m=1
XAZDP in az in avdd {{ az.pmos.dummy.model }} w={{ az.pmos.dummy.w }}u l={{ az.pmos.dummy.l }}u ng=1 m=1

* SOURCE FOLLOWER AND CDS CAPACITOR
* The sink is biased only while a pixel is written; C's left plate takes the follower or the ramp.
XSF avdd sfg sfo avss {{ p.follower.model }} w={{ p.follower.w }}u l={{ p.follower.l }}u ng=1 m=1
XSINK sfo sfb avss avss {{ p.sink.model }} w={{ p.sink.w }}u l={{ p.sink.l }}u ng=1 m=1
XCSN cl cds sfo avss {{ p.left.nmos.model }} w={{ p.left.nmos.w }}u l={{ p.left.nmos.l }}u ng=1 m=1
XCSP cl cds_b sfo avdd {{ p.left.pmos.model }} w={{ p.left.pmos.w }}u l={{ p.left.pmos.l }}u ng=1 m=1
XCRN cl cds_b ramp avss {{ p.left.nmos.model }} w={{ p.left.nmos.w }}u l={{ p.left.nmos.l }}u ng=1 m=1
XCRP cl cds ramp avdd {{ p.left.pmos.model }} w={{ p.left.pmos.w }}u l={{ p.left.pmos.l }}u ng=1 m=1
XC in cl cap_cmim w={{ c.c.w }}u l={{ c.c.l }}u
{% for k in pixels %}

* PIXEL {{ k }}
XPD{{ k }} avss pd{{ k }} dantenna w={{ p.photodiode.w }}u l={{ p.photodiode.l }}u
XRST{{ k }} pd{{ k }} rst_b avdd avdd {{ p.reset.model }} w={{ p.reset.w }}u l={{ p.reset.l }}u ng=1 m=1
XAB{{ k }} avdd vab pd{{ k }} avss {{ p.clamp.model }} w={{ p.clamp.w }}u l={{ p.clamp.l }}u ng=1 m=1
XSELN{{ k }} sfg sel{{ k }} pd{{ k }} avss {{ p.select.nmos.model }} w={{ p.select.nmos.w }}u l={{ p.select.nmos.l }}u ng=1 m=1
XSELP{{ k }} sfg sel{{ k }}_b pd{{ k }} avdd {{ p.select.pmos.model }} w={{ p.select.pmos.w }}u l={{ p.select.pmos.l }}u ng=1 m=1
XCP{{ k }} node{{ k }} plate{{ k }} cap_cmim w={{ c.cp.w }}u l={{ c.cp.l }}u
XREF{{ k }} node{{ k }} ref{{ k }} vref avss {{ s.reference.model }} w={{ s.reference.w }}u l={{ s.reference.l }}u ng=1 m=1
XWRN{{ k }} node{{ k }} wr{{ k }} cmp avss {{ s.node_output.nmos.switch.model }} w={{ s.node_output.nmos.switch.w }}u l={{ s.node_output.nmos.switch.l }}u ng=1 m=1
XWRP{{ k }} node{{ k }} wr{{ k }}_b cmp avdd {{ s.node_output.pmos.switch.model }} w={{ s.node_output.pmos.switch.w }}u l={{ s.node_output.pmos.switch.l }}u ng=1 m=1
XWDN{{ k }} node{{ k }} wr{{ k }}_b node{{ k }} avss {{ s.node_output.nmos.dummy.model }} w={{ s.node_output.nmos.dummy.w }}u l={{ s.node_output.nmos.dummy.l }}u ng=1 m=1
XWDP{{ k }} node{{ k }} wr{{ k }} node{{ k }} avdd {{ s.node_output.pmos.dummy.model }} w={{ s.node_output.pmos.dummy.w }}u l={{ s.node_output.pmos.dummy.l }}u ng=1 m=1
XPLR{{ k }} plate{{ k }} pl{{ k }} vpl avss {{ s.plate_rail.model }} w={{ s.plate_rail.w }}u l={{ s.plate_rail.l }}u ng=1 m=1
XPLI{{ k }} plate{{ k }} rd{{ k }} in avss {{ s.plate_input.model }} w={{ s.plate_input.w }}u l={{ s.plate_input.l }}u ng=1 m=1
{% endfor %}

* EXCHANGE NETWORK
* Block A links two pixels of the cell; block B is half of a link to the next cell.
{% for link in links %}
XCE{{ link.name }} {{ link.plate }} plate{{ link.pixel }} cap_cmim w={{ c.ce.w }}u l={{ c.ce.l }}u
XH{{ link.name }} {{ link.plate }} phi1 node{{ link.pixel }} avss {{ s.exchange.model }} w={{ s.exchange.w }}u l={{ s.exchange.l }}u ng=1 m=1
XT{{ link.name }} {{ link.plate }} phi2 {{ link.reaches }} avss {{ s.exchange.model }} w={{ s.exchange.w }}u l={{ s.exchange.l }}u ng=1 m=1
{% endfor %}
.ends dampix_cell
