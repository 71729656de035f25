* {{ cell.name }}: written by walkchargesizer (make netlists) from {{ source }}
{% for group in cell.groups() %}
.subckt {{ group.name }} {{ group_ports[group.name] | join(' ') }}
{% for d in group.devices %}
X{{ d.name }} {{ d.d }} {{ d.g }} {{ d.s }} {{ d.b }} sky130_fd_pr__{{ d.model }} W={{ d.w }} L={{ d.l }} nf={{ d.nf }}
{% endfor %}
.ends {{ group.name }}

{% endfor %}
.subckt {{ cell.name }} {{ cell.ports | join(' ') }}
{% for item in cell.items %}
{% if item.devices is defined %}
X{{ item.name }} {{ group_ports[item.name] | join(' ') }} {{ item.name }}
{% else %}
X{{ item.name }} {{ item.d }} {{ item.g }} {{ item.s }} {{ item.b }} sky130_fd_pr__{{ item.model }} W={{ item.w }} L={{ item.l }} nf={{ item.nf }}
{% endif %}
{% endfor %}
.ends {{ cell.name }}
