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
T {capacitor bank with the copy switches} 0 -160 0 0 0.4 0.4 {}
{{ parts.block(capbank.name, capbank.cell, pins[capbank.cell], 0, 0, capbank.nets) -}}
T {accumulators and adder} 800 -160 0 0 0.4 0.4 {}
{% for amplifier in amplifiers %}
{{ parts.block(amplifier.name, amplifier.cell, pins[amplifier.cell], 800 + 500 * loop.index0, 0, amplifier.nets) -}}
{% endfor %}
T {bias mirror from ibias} 2400 -160 0 0 0.4 0.4 {}
{% for mirror in mirrors %}
{{ draw.mos(mirror.name, mirror.part, 2400 + 200 * loop.index0, 0, mirror.drain, 'ibias', 'avdd', 'avdd') -}}
{% endfor %}
T {switches of the summing capacitors and of the parked accumulators} 800 {{ switch_top - 160 }} 0 0 0.4 0.4 {}
{% for switch in switches %}
{{ parts.block(switch.name, switch.cell, pins[switch.cell], 800 + 400 * (loop.index0 % 10), switch_top + 200 * (loop.index0 // 10),
   switch.nets) -}}
{% endfor %}
