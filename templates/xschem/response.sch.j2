# {{ banner }}
v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{% import 'bench_parts.j2' as bench %}
T {nave_dec8: taps read from the output y by least squares, after a warm-up, from a known random multilevel input} 0 -400 0 0 0.4 0.4 {}
{{ bench.source('Vdda', 0, -200, 'avdd', '\\{vdd\\}') -}}
{{ bench.source('Vcm', 100, -200, 'vcm', '\\{vdd*' ~ v.common ~ '\\}') -}}
{{ bench.source('Vsum', 200, -200, 'vsum', '\\{vdd*' ~ v.summing ~ '\\}') -}}
{{ bench.two('isource', 'Ibias', 300, -200, 'ibias', '0', 'value=' ~ v.bias_a) -}}
{{ bench.source('Vinputp', 400, -200, 'inp', v.inputs.p | replace('{', '\\{') | replace('}', '\\}')) -}}
{{ bench.source('Vinputn', 500, -200, 'inn', v.inputs.n | replace('{', '\\{') | replace('}', '\\}')) -}}
{{ bench.code('common', 700, -300, '.param cm_level={vdd*' ~ v.input ~ '}') -}}
{{ bench.block('xdut', 'nave_dec8', pins, 0, 300, nets) -}}
T {phase pins from the phase plan} 800 100 0 0 0.4 0.4 {}
{% for pin, value in phases.items() %}
{{ bench.source('V' ~ pin, 800 + 100 * (loop.index0 % 30), 300 + 150 * (loop.index0 // 30), pin, value | replace('{', '\\{') | replace('}', '\\}')) -}}
{% endfor %}
{{ bench.code('aid', -800, 1800, aid) -}}
{{ bench.code('control', 0, 1800, control) -}}
