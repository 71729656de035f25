* {{ cell.name }}: written by walkchargesizer (make netlists) from {{ source }}
{% for group in cell.groups() %}
.subckt {{ group.name }} {{ group_ports[group.name] | join(' ') }}
{% for d in group.devices %}
{{ instance(d) }}
{% endfor %}
.ends {{ group.name }}

{% endfor %}
.subckt {{ cell.name }} {{ cell.ports | join(' ') }}
{% for item in cell.items %}
{% if item.devices is defined %}
X{{ item.name }} {{ group_ports[item.name] | join(' ') }} {{ item.name }}
{% else %}
{{ instance(item) }}
{% endif %}
{% endfor %}
.ends {{ cell.name }}
