* Threshold mismatch, {{ kit }} {{ corner }}
{% for line in models %}
{{ line }}
{% endfor %}
.option seed={{ seed }}
.temp {{ temp }}
vdummy dummy 0 0

{% for sample in samples %}
{% if sample.polarity > 0 %}
i{{ sample.name }} 0 {{ sample.node }} {{ sample.current }}
{% else %}
i{{ sample.name }} {{ sample.node }} 0 {{ sample.current }}
{% endif %}
x{{ sample.name }} {{ sample.node }} {{ sample.node }} 0 0 {{ sample.model }} w={{ sample.width }}{{ suffix }} l={{ sample.length }}{{ suffix }}
{% endfor %}

.control
set wr_singlescale
set wr_vecnames
dc vdummy 0 0 1
wrdata {{ file }}{% for sample in samples %} v({{ sample.node }}){% endfor %}

.endc
.end
