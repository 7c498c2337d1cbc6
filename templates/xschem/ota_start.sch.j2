# {{ banner }}
v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{% import 'bench_parts.j2' as bench %}
T {{ '{' }}{{ v.cell }}: start from a discharged circuit with avdd ramped, or with the outputs at a rail{{ '}' }} 0 -400 0 0 0.4 0.4 {}
{{ bench.source('Vdda', 0, -200, 'vdda', ramp) -}}
{{ bench.source('Vdds', 100, -200, 'vdds', '\\{vdd\\}') -}}
{{ bench.source('Vbs', 200, -200, 'vbs', ramp) -}}
{{ bench.two('isource', 'Ibias', 300, -200, 'vbs', 'ibias', 'value=' ~ v.bias_a) -}}
{{ bench.source('Vcm', 400, -200, 'vcm', '\\{vdd*' ~ v.output_cm ~ '\\}') -}}
{{ bench.source('Vref', 500, -200, 'vref', '\\{vdd*' ~ v.reference_cm ~ '\\}') -}}
{{ bench.source('Vsum', 600, -200, 'vsum', '\\{vdd*' ~ v.input_cm ~ '\\}') -}}
{{ bench.source('Von', 800, -200, 'on', '\\{vdd\\}') -}}
{{ bench.source('Voff', 900, -200, 'off', '0') -}}
{{ bench.source('Vsample', 1000, -200, 'sample', v.start.sample.on) -}}
{{ bench.source('Vsampleb', 1100, -200, 'sampleb', v.start.sample.off) -}}
{{ bench.source('Vdump', 1200, -200, 'dump', v.start.dump.on) -}}
{{ bench.source('Vdumpb', 1300, -200, 'dumpb', v.start.dump.off) -}}
{{ bench.source('Vinputp', 1400, -200, 'vinp', '\\{vdd*' ~ v.reference_cm ~ '\\}') -}}
{{ bench.source('Vinputn', 1500, -200, 'vinn', '\\{vdd*' ~ v.reference_cm ~ '\\}') -}}
{{ bench.dut(v, pins, -600, 300, 'sample', 'sampleb', 'dump', 'dumpb') -}}
{{ bench.network(v, pins, parts, 0, 300, 'sample', 'sampleb', 'dump', 'dumpb', 'on', 'off') -}}
{{ bench.code('control', 0, 1800, control) -}}
