{#- ============================================================================
    instances.j2  one SPICE instance per unit finger of every sized group
    ============================================================================ -#}
{%- macro fingers(groups, nets) %}
{%- for group in groups %}

* {{ group.name }}: {{ group.model }} w={{ group.w }} l={{ group.l }}
{%- for device in group.devices %}
{%- for finger in range(1, device.fingers + 1) %}
{%- if group.kind == "cmim" %}
X{{ device.name }}_{{ finger }} {{ nets[device.name] }} {{ group.model }} w={{ group.w }} l={{ group.l }}
{%- else %}
X{{ device.name }}_{{ finger }} {{ nets[device.name] }} {{ group.model }} w={{ group.w }} l={{ group.l }} ng=1
{%- endif %}
{%- endfor %}
{%- endfor %}
{%- endfor %}
{%- endmacro %}
