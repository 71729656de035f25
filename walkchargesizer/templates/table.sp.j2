* Device table sweep, {{ kit }} {{ corner }}
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp }}

{% for group in groups %}
* {{ group.device }}: the drain sits at vd{{ group.index }} plus gain times the gate
vg{{ group.index }} g{{ group.index }} 0 0
vd{{ group.index }} x{{ group.index }} 0 0
ed{{ group.index }} d{{ group.index }} x{{ group.index }} g{{ group.index }} 0 0
vb{{ group.index }} b{{ group.index }} 0 0
{% for instance in group.instances %}
{{ instance.name }} d{{ group.index }} g{{ group.index }} 0 b{{ group.index }} {{ group.model }} w={{ instance.width }}{{ suffix }} l={{ instance.length }}{{ suffix }}
{% endfor %}

{% endfor %}
.save {% for group in groups %}{% for vector in group.vectors %} {{ vector }}{% endfor %}{% endfor %}

.control
set wr_singlescale
set wr_vecnames
{% for group in groups %}
{% for run in group.runs %}
alter vb{{ group.index }} dc = {{ run.vb }}
alter vd{{ group.index }} dc = {{ run.vd }}
alter ed{{ group.index }} gain = {{ run.gain }}
dc vg{{ group.index }} {{ group.start }} {{ group.stop }} {{ group.step }}
wrdata {{ run.file }}{% for vector in group.vectors %} {{ vector }}{% endfor %}

destroy all
{% endfor %}
{% endfor %}
.endc
.end
