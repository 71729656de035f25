# Device generation for one cell
drc off
snap internal
{% for name, model, params in devices %}
cellname create {{ name }}
load {{ name }} -silent
set parameters [sky130::{{ model }}_check [dict merge [sky130::{{ model }}_defaults] {{ '{' }}{{ params }}{{ '}' }}]]
sky130::{{ model }}_draw $parameters
property library sky130
property parameters $parameters
property gencell {{ model }}
save {{ name }}.mag
gds write {{ name }}.gds
{% endfor %}
puts "MAGIC-DONE"
quit -noprompt
