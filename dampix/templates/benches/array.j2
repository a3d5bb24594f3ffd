{% macro models(own, corner, cells) %}
{% if own %}
.lib cornerMOShv.lib mos_{{ corner.process }}
.lib cornerCAP.lib cap_{{ corner.cap }}
.lib cornerDIO.lib dio_{{ corner.process }}
.param vdd={{ corner.vdd }}
.temp {{ corner.temp }}
{% endif %}
.include {{ cells }}/dampix_cell.spice
{% endmacro %}

{% macro periphery(b, stage, bias_ua, instances) %}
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
* One auto-zeroed replica of the gain stage on the cells' bias lines, each transistor drawn four
* times over (m=4); the buffer is the periphery's. The kit draws threshold and mobility mismatch
* with a sigma over the root of m W L, so the replica scatters as the mean of four stages would.
XRIN replica_mid replica 0 0 {{ stage.input.model }} w={{ stage.input.w }}u l={{ stage.input.l }}u ng=1 m=4
XRCN replica vcn replica_mid 0 {{ stage.ncascode.model }} w={{ stage.ncascode.w }}u l={{ stage.ncascode.l }}u ng=1 m=4
XRCP replica vcp replica_src avdd {{ stage.pcascode.model }} w={{ stage.pcascode.w }}u l={{ stage.pcascode.l }}u ng=1 m=4
XRSRC replica_src vbp avdd avdd {{ stage.source.model }} w={{ stage.source.w }}u l={{ stage.source.l }}u ng=1 m=4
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

{% macro pixel_periphery(sink, clamp, follower, sf_bias_ua, replica_na, clamp_drop_v, copies) %}
* FOLLOWER SINK
Isfb avdd sfb {{ sf_bias_ua }}u
XSFB sfb sfb 0 0 {{ sink.model }} w={{ sink.w }}u l={{ sink.l }}u ng=1 m=1

* CLAMP LINE
* A replica clamp carries the over-range photocurrent. An ideal amplifier holds its source where
* a replica follower sits {{ clamp_drop_v }} V below one with its gate on the supply, so that the
* clamp level follows the follower's gain at every corner. The amplifier's output is referred to
* the upper follower's output, which keeps the operating point off a false solution with the
* replica's gate far above the supply. Each replica follower is {{ copies }} copies of the cell's
* follower and sink at the cell's current density, because their offset enters every clamp level.
Isfr avdd sfr {{ (sf_bias_ua * copies) | round(6) }}u
XSFBR sfr sfr 0 0 {{ sink.model }} w={{ sink.w }}u l={{ sink.l }}u ng=1 m={{ copies }}
XRSFT avdd avdd reset_out 0 {{ follower.model }} w={{ follower.w }}u l={{ follower.l }}u ng=1 m={{ copies }}
XRSKT reset_out sfr 0 0 {{ sink.model }} w={{ sink.w }}u l={{ sink.l }}u ng=1 m={{ copies }}
XRSFC avdd replica_pd clamp_out 0 {{ follower.model }} w={{ follower.w }}u l={{ follower.l }}u ng=1 m={{ copies }}
XRSKC clamp_out sfr 0 0 {{ sink.model }} w={{ sink.w }}u l={{ sink.l }}u ng=1 m={{ copies }}
Vclamp reset_out clamp_target {{ clamp_drop_v }}
Eclamp replica_pd reset_out clamp_target clamp_out 1000
Irep avdd vab_replica {{ replica_na }}n
XABR vab_replica vab_replica replica_pd 0 {{ clamp.model }} w={{ clamp.w }}u l={{ clamp.l }}u ng=1 m=1

* The periphery buffers the replica's gate onto the clamp line, because the gates of an array's
* clamps couple a falling scene onto it and the replica's own current cannot restore it.
Evab vab 0 vab_replica 0 1
{% endmacro %}
