# Device cells
crashbackups stop
drc off
{% for cell in cells %}

# Generate {{ cell.name }}
load {{ cell.name }}
box 0 0 0 0
if {[catch {magic::gencell sky130::{{ cell.generator }} {{ cell.name }}_0 {{ cell.parameters }}} problem]} {
    puts "MINSHUNT FAILED {{ cell.name }}: $problem"
    quit -noprompt
}
gds write {{ cell.name }}.gds
{% endfor %}

# Report the end
puts "{{ finished }}"
quit -noprompt
