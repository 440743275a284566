{#- ============================================================================
    instances.j2  one SPICE instance per unit finger of every sized group
    ============================================================================ -#}

{#- one MOS finger, or a chain of series devices sharing the gate; nets are d g s b #}
{%- macro mos(name, nets, group) %}
{%- if group.series == 1 %}
{{ name }} {{ nets }} {{ group.model }} w={{ group.w }} l={{ group.l }} ng=1
{%- else %}
{%- set net = nets.split() %}
{%- set inner = name | lower ~ "s" %}
{%- for k in range(1, group.series + 1) %}
{{ name }}s{{ k }} {{ net[0] if k == 1 else inner ~ (k - 1) }} {{ net[1] }} {{ net[2] if k == group.series else inner ~ k }} {{ net[3] }} {{ group.model }} w={{ group.w }} l={{ group.l }} ng=1
{%- endfor %}
{%- endif %}
{%- endmacro %}

{%- macro fingers(groups, nets) %}
{%- for group in groups %}

* {{ group.name }}: {{ group.model }} w={{ group.w }} l={{ group.l }}{{ " series=" ~ group.series if group.series > 1 else "" }}
{%- for device in group.devices %}
{%- for finger in range(1, device.fingers + 1) %}
{%- if group.kind == "cmim" %}
X{{ device.name }}_{{ finger }} {{ nets[device.name] }} {{ group.model }} w={{ group.w }} l={{ group.l }}
{%- else %}
{{- mos("X" ~ device.name ~ "_" ~ finger, nets[device.name], group) }}
{%- endif %}
{%- endfor %}
{%- endfor %}
{%- endfor %}
{%- endmacro %}
