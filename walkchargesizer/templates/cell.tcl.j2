# Placement and wiring of {{ cell.name }}
drc off
snap internal
addpath {{ folder }}
# Widen a ring's tap outward so that its thick-oxide marker meets hvi.1.
proc widen_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list [expr {$x1 - 0.235}] [expr {$y1 - 0.235}] [expr {$x2 + 0.235}] [expr {$y1 - 0.085}] \
                            [expr {$x1 - 0.235}] [expr {$y2 + 0.085}] [expr {$x2 + 0.235}] [expr {$y2 + 0.235}] \
                            [expr {$x1 - 0.235}] [expr {$y1 - 0.235}] [expr {$x1 - 0.085}] [expr {$y2 + 0.235}] \
                            [expr {$x2 + 0.085}] [expr {$y1 - 0.235}] [expr {$x2 + 0.235}] [expr {$y2 + 0.235}]] {
        box ${a}um ${b}um ${c}um ${d}um
        paint mvpsd
    }
}
{% macro box(r) %}box {{ r.x1 }}um {{ r.y1 }}um {{ r.x2 }}um {{ r.y2 }}um{% endmacro %}
{% for group, net, ring in plan.rings %}
cellname create {{ group }}
load {{ group }} -silent
{% for name, instance, x, y, member in plan.instances if member == group %}
box {{ x }}um {{ y }}um {{ x }}um {{ y }}um
getcell {{ name }} child 0 0
identify {{ instance }}
{% endfor %}
# closed substrate-tap ring around the group
{{ box(ring) }}
sky130::mvsubconn_guard_draw
widen_ring {{ ring.x1 }} {{ ring.y1 }} {{ ring.x2 }} {{ ring.y2 }}
save {{ group }}.mag
{% endfor %}
cellname create {{ cell.name }}
load {{ cell.name }} -silent
{% for group, net, ring in plan.rings %}
box 0um 0um 0um 0um
getcell {{ group }} child 0 0
identify x{{ group }}
{% endfor %}
{% for name, instance, x, y, member in plan.instances if not member %}
box {{ x }}um {{ y }}um {{ x }}um {{ y }}um
getcell {{ name }} child 0 0
identify {{ instance }}
{% endfor %}
{% if plan.cell_ring %}
# substrate ring around the cell
{{ box(plan.cell_ring) }}
sky130::mvsubconn_guard_draw
widen_ring {{ plan.cell_ring.x1 }} {{ plan.cell_ring.y1 }} {{ plan.cell_ring.x2 }} {{ plan.cell_ring.y2 }}
{% endif %}
{% for layer, r in plan.paint %}
{{ box(r) }}
paint {{ layer }}
{% endfor %}
{% for net, r in plan.labels %}
{{ box(r) }}
label {{ net }} c metal2
port make
{% endfor %}
select top cell
puts "CELL-BBOX [box values]"
save {{ cell.name }}.mag
gds write {{ cell.name }}.gds
drc on
drc catchup
drc check
drc catchup
puts "DRC-COUNT [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC-RULE [llength $boxes] $why [lindex $boxes 0]" }
puts "MAGIC-DONE"
quit -noprompt
