# {{ banner }}
v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{% import 'bench_parts.j2' as bench %}
T {nave_dec8: taps read from the output y by least squares from a known random multilevel input, then stopband tones on y, after a warm-up} 0 -400 0 0 0.4 0.4 {}
{{ bench.source('Vdda', 0, -200, 'avdd', '\\{vdd\\}') -}}
{{ bench.source('Vcm', 100, -200, 'vcm', '\\{vdd*' ~ v.common ~ '\\}') -}}
{{ bench.source('Vsum', 200, -200, 'vsum', '\\{vdd*' ~ v.summing ~ '\\}') -}}
{{ bench.two('isource', 'Ibias', 300, -200, 'ibias', '0', 'value=' ~ v.bias_a) -}}
{% for source in v.sources %}
{{ bench.two('vsource', source.name, 400 + 100 * loop.index0, -200, source.plus, source.minus, 'value="' ~ (source.value | replace('{', '\\{') | replace('}', '\\}')) ~ '"') -}}
{% endfor %}
{{ bench.code('common', 700, -300, '.param cm_level={vdd*' ~ v.input ~ '}') -}}
{{ bench.block('xdut', 'nave_dec8', pins, 0, 300, nets) -}}
T {phase pins from the phase plan} 800 100 0 0 0.4 0.4 {}
{% for pin, value in phases.items() %}
{{ bench.source('V' ~ pin, 800 + 100 * (loop.index0 % 30), 300 + 150 * (loop.index0 // 30), pin, value | replace('{', '\\{') | replace('}', '\\}')) -}}
{% endfor %}
{{ bench.code('aid', -800, 1800, aid) -}}
{{ bench.code('control', 0, 1800, control) -}}
