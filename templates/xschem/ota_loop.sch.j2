# {{ banner }}
v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{% import 'bench_parts.j2' as bench %}
T {{ '{' }}{{ v.cell }} in the dump phase: loop gain from a series injection at both inputs{{ '}' }} 0 -400 0 0 0.4 0.4 {}
{{ bench.supplies(v, 0, -200) -}}
{{ bench.source('Von', 800, -200, 'on', '\\{vdd\\}') -}}
{{ bench.source('Voff', 900, -200, 'off', '0') -}}
{{ bench.dut(v, pins, -600, 300, 'off', 'on', 'on', 'off') -}}
{{ bench.network(v, pins, parts, 0, 300, 'off', 'on', 'on', 'off', 'on', 'off') -}}
{{ bench.code('aid', -600, 1800, aid) -}}
{{ bench.code('control', 0, 1800, control) -}}
