# {{ banner }}
v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{% import 'ota_parts.j2' as draw %}
{% import 'bench_parts.j2' as parts %}
{{ draw.pins(ports, -600) -}}
T {unit capacitors: every copy of every tap and every summing capacitor, both sides} 0 -160 0 0 0.4 0.4 {}
{% for unit in units %}
{{ draw.capacitor(unit.name, capacitor, 120 * (loop.index0 % 40), 200 * (loop.index0 // 40), unit.top, unit.bottom) -}}
{% endfor %}
{% set top = 200 * (units | length // 40 + 2) %}
T {sampling and dump switches of every copy} 0 {{ top - 160 }} 0 0 0.4 0.4 {}
{% for switch in switches %}
{{ parts.block(switch.name, switch.cell, pins[switch.cell], 400 * (loop.index0 % 16), top + 200 * (loop.index0 // 16),
   switch.nets) -}}
{% endfor %}
