# {{ banner }}
v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{% for port in ports %}
C {devices/{{ 'ipin' if port.direction == 'in' else 'iopin' }}.sym} -200 {{ loop.index0 * 20 }} 0 0 {name=p{{ loop.index }} lab={{ port.name }}}
{% endfor %}
{% for device in devices %}
C {{ '{' ~ device.symbol ~ '}' }} {{ device.x }} 0 0 0 {name=M{{ loop.index }} {{ device.properties }}}
{% for pin in device.pins %}
C {devices/lab_pin.sym} {{ pin.x }} {{ pin.y }} 0 {{ pin.flip }} {name=l{{ device.index }}{{ loop.index }} sig_type=std_logic lab={{ pin.net }}}
{% endfor %}
{% endfor %}
