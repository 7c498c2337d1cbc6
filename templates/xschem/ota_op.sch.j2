# {{ banner }}
v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{% import 'bench_parts.j2' as bench %}
T {{ '{' }}{{ v.cell }}: operating point at mid-swing and at both output peaks, in resistive feedback{{ '}' }} 0 -400 0 0 0.4 0.4 {}
{{ bench.supplies(v, 0, -200) -}}
{{ bench.source('Von', 800, -200, 'on', '\\{vdd\\}') -}}
{{ bench.source('Voff', 900, -200, 'off', '0') -}}
{{ bench.source('Vsetp', 1000, -200, 'setp', '\\{vdd*(2*' ~ v.input_cm ~ '-' ~ v.output_cm ~ ')\\}') -}}
{{ bench.source('Vsetn', 1100, -200, 'setn', '\\{vdd*(2*' ~ v.input_cm ~ '-' ~ v.output_cm ~ ')\\}') -}}
{{ bench.dut(v, pins, -600, 300, 'off', 'on', 'on', 'off') -}}
{{ bench.two('res', 'Rinputp', 0, 300, 'setp', 'inp', 'value=1G') -}}
{{ bench.two('res', 'Rfeedbackp', 100, 300, 'inp', 'outn', 'value=1G') -}}
{{ bench.two('res', 'Rinputn', 200, 300, 'setn', 'inn', 'value=1G') -}}
{{ bench.two('res', 'Rfeedbackn', 300, 300, 'inn', 'outp', 'value=1G') -}}
{{ bench.code('aid', -600, 800, aid) -}}
{{ bench.code('control', 0, 800, control) -}}
