drc off
set build [file normalize [file join [file dirname [info script]] ..]]
cellname rename (UNNAMED) {{ cell.name }}
{% for one in boxes %}
box {{ um(one.x1) }}um {{ um(one.y1) }}um {{ um(one.x2) }}um {{ um(one.y2) }}um
paint {{ one.layer }}
{% endfor %}

# ports in the schematic's order
{% for label in cell.labels %}
box {{ um(label.box.x1) }}um {{ um(label.box.y1) }}um {{ um(label.box.x2) }}um {{ um(label.box.y2) }}um
label {{ label.text }} c {{ label.box.layer }}
port make {{ loop.index }}
{% endfor %}

property FIXED_BBOX "0 0 {{ um(cell.width) }} {{ um(cell.height) }}"
select top cell
cd [file join $build mag]
save {{ cell.name }}
gds write [file join $build gds {{ cell.name }}.gds]
puts "WROTE {{ cell.name }}"
quit -noprompt
