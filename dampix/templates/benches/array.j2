{% macro models(own, corner, cells) %}
{% if own %}
.lib cornerMOShv.lib mos_{{ corner.process }}
.lib cornerCAP.lib cap_{{ corner.cap }}
.param vdd={{ corner.vdd }}
.temp {{ corner.temp }}
{% endif %}
.include {{ cells }}/dampix_cell.spice
{% endmacro %}

{% macro periphery(b, bias_ua, instances) %}
* SUPPLY AND CELL PINS
* Each cell's avdd pin is fed through its own 0 V source, so that its current is measured
* without the mirrors and the replica upstream.
Vsup avdd 0 {vdd}
{% for name, nets in instances %}
Vidd_{{ name }} avdd avdd_{{ name }} 0
{% endfor %}

* BIAS MIRRORS
Ibp vbp 0 {{ bias_ua }}u
XBP vbp vbp avdd avdd {{ b.vbp.model }} w={{ b.vbp.w }}u l={{ b.vbp.l }}u ng=1 m=1
Icp vcp 0 {{ bias_ua }}u
XCP vcp vcp avdd avdd {{ b.vcp.model }} w={{ b.vcp.w }}u l={{ b.vcp.l }}u ng=1 m=1
Icn avdd vcn {{ bias_ua }}u
XCN vcn vcn 0 0 {{ b.vcn.model }} w={{ b.vcn.w }}u l={{ b.vcn.l }}u ng=1 m=1

* PLATE RAIL
* Four copies of the stage, auto-zeroed, on the cells' bias lines; the buffer is the periphery's.
{% for copy in range(4) %}
XREPLICA{{ copy }} replica replica vbp vcp vcn avdd 0 dampix_gain
{% endfor %}
Evpl vpl 0 replica 0 1
{% endmacro %}

{% macro cells_of(instances, load_ff) %}
* ARRAY
* Edge terminals meet the next cell's nodes; at the edge of the array each is tied back to its
* own node, which makes a mirror edge.
{% for name, nets in instances %}
X{{ name }} {{ nets | join(' ') }} dampix_cell
Ccmp_{{ name }} cmp_{{ name }} 0 {{ load_ff }}f
{% endfor %}
{% endmacro %}
