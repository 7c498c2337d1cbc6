# {{ banner }}
v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{% import 'bench_parts.j2' as bench %}
T {{ '{' }}{{ v.cell }}: largest output step of the role in one dump phase, then the same phase ten times longer{{ '}' }} 0 -400 0 0 0.4 0.4 {}
{{ bench.supplies(v, 0, -200) -}}
{{ bench.source('Von', 800, -200, 'on', '\\{vdd\\}') -}}
{{ bench.source('Voff', 900, -200, 'off', '0') -}}
{{ bench.source('Vsample', 1000, -200, 'sample', v.sample.on) -}}
{{ bench.source('Vsampleb', 1100, -200, 'sampleb', v.sample.off) -}}
{{ bench.source('Vdump', 1200, -200, 'dump', v.dump.on) -}}
{{ bench.source('Vdumpb', 1300, -200, 'dumpb', v.dump.off) -}}
{{ bench.source('Vinputp', 1400, -200, 'vinp', stimulus.p) -}}
{{ bench.source('Vinputn', 1500, -200, 'vinn', stimulus.n) -}}
{{ bench.dut(v, pins, -600, 300, 'sample', 'sampleb', 'dump', 'dumpb') -}}
{{ bench.network(v, pins, parts, 0, 300, 'sample', 'sampleb', 'dump', 'dumpb', 'on', 'off') -}}
{{ bench.code('aid', -600, 1800, aid) -}}
{{ bench.code('control', 0, 1800, control) -}}
