# Device generation for one cell
drc off
snap internal
{% for name, model, params in devices %}
cellname create {{ name }}
load {{ name }} -silent
set parameters [sky130::sky130_fd_pr__{{ model }}_check [dict merge [sky130::sky130_fd_pr__{{ model }}_defaults] {{ '{' }}{{ params }}{{ '}' }}]]
sky130::sky130_fd_pr__{{ model }}_draw $parameters
property library sky130
property parameters $parameters
property gencell sky130_fd_pr__{{ model }}
save {{ name }}.mag
gds write {{ name }}.gds
{% endfor %}
puts "MAGIC-DONE"
quit -noprompt
