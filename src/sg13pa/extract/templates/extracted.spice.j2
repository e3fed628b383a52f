* {{ cell }}: own extracted netlist, written by src/sg13pa/extract (python -m sg13pa.extract {{ cell }}); do not edit.
* devices: the kit's KLayout LVS on {{ gds }} against {{ schematic }}, named as the schematic flattened
* wiring: kpex {{ kpex_version }} --2.5D --mode CC{% if vmim_stripped %} (Vmim removed: the MIM plates are the cap_cmim model's){% endif %}
* {{ n_devices }} devices, {{ n_caps }} capacitors, {{ "%.4g"|format(wiring_ff) }} fF
.subckt {{ cell }} {{ ports|join(" ") }}
{% for d in devices -%}
{% if d.note %}* {{ d.note }}
{% endif -%}
{{ d.name }} {{ d.nodes|join(" ") }} {{ d.model }} {{ d.params }}
{% endfor -%}
{% for c in caps -%}
{% if c.note %}* {{ c.note }}
{% endif -%}
{{ c.name }} {{ c.nodes|join(" ") }} {{ c.params }}
{% endfor -%}
.ends {{ cell }}
