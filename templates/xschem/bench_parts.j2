{# ===================================================================== #}
{#  bench_parts.j2  xschem instances for the amplifier testbenches         #}
{# ===================================================================== #}
{% import 'ota_parts.j2' as draw %}
{% macro two(symbol, name, x, y, plus, minus, properties) -%}
C {devices/{{ symbol }}.sym} {{ x }} {{ y }} 0 0 {name={{ name }} {{ properties }}}
{{ draw.label('l' ~ name ~ 'p', x, y - 30, 0, plus) -}}
{{ draw.label('l' ~ name ~ 'm', x, y + 30, 0, minus) -}}
{% endmacro %}
{% macro source(name, x, y, plus, value) -%}
{{ two('vsource', name, x, y, plus, '0', 'value="' ~ value ~ '"') -}}
{% endmacro %}
{% macro block(name, symbol, pins, x, y, nets) -%}
C {{ '{' ~ symbol ~ '.sym}' }} {{ x }} {{ y }} 0 0 {name={{ name }}}
{% for pin, place in pins.items() %}
{{ draw.label('l' ~ name ~ pin, x + place[0], y + place[1], 0 if place[0] < 0 else 1, nets[pin]) -}}
{% endfor %}
{% endmacro %}
{% macro switch(name, cell, pins, x, y, a, b, on, off) -%}
{% if cell.kind == 'tgate' %}
{{ block(name, cell.cell, pins[cell.cell], x, y, {'a': a, 'b': b, 'clk': on, 'clkb': off, 'vdd': 'vdds', 'vss': '0'}) -}}
{% else %}
{{ block(name, cell.cell, pins[cell.cell], x, y, {'a': a, 'b': b, 'clk': on, 'vss': '0'}) -}}
{% endif %}
{% endmacro %}
{% macro supplies(v, x, y) -%}
{{ source('Vdda', x, y, 'vdda', '\\{vdd\\}') -}}
{{ source('Vdds', x + 100, y, 'vdds', '\\{vdd\\}') -}}
{{ source('Vbs', x + 200, y, 'vbs', '\\{vdd\\}') -}}
{{ two('isource', 'Ibias', x + 300, y, 'vbs', 'ibias', 'value=' ~ v.bias_a) -}}
{{ source('Vcm', x + 400, y, 'vcm', '\\{vdd*' ~ v.output_cm ~ '\\}') -}}
{{ source('Vref', x + 500, y, 'vref', '\\{vdd*' ~ v.reference_cm ~ '\\}') -}}
{{ source('Vsum', x + 600, y, 'vsum', '\\{vdd*' ~ v.input_cm ~ '\\}') -}}
{% endmacro %}
{% macro dut(v, pins, x, y, phi1, phi1b, phi2, phi2b) -%}
{{ block('xdut', v.cell, pins[v.cell], x, y, {'inp': 'inp', 'inn': 'inn', 'outp': 'outp', 'outn': 'outn',
   'vcm': 'vcm', 'ibias': 'ibias', 'phi1': phi1, 'phi1b': phi1b, 'phi2': phi2, 'phi2b': phi2b,
   'vdd': 'vdda', 'vss': '0'}) -}}
{% endmacro %}
{% macro network(v, pins, parts, x, y, sample, sampleb, dump, dumpb, feedback, feedbackb) -%}
{# each side: copies driven from vin or vref, feedback capacitor from the other output #}
{% for side, other in (('p', 'n'), ('n', 'p')) %}
{% set row = y + (0 if side == 'p' else 700) %}
{{ two('vsource', 'Vinject' ~ side, x, row, 'in' ~ side, 'sum' ~ side, 'value="' ~ ('dc 0 ac 0.5' if side == 'p' else 'dc 0 ac 0.5 180') ~ '"') -}}
{{ two('res', 'Rdc' ~ side, x + 100, row, 'sum' ~ side, 'vsum', 'value=1G') -}}
{{ two('capa', 'Cin' ~ side, x + 200, row, 'sum' ~ side, '0', 'value=' ~ v.input_f) -}}
{{ two('capa', 'Cout' ~ side, x + 300, row, 'out' ~ side, '0', 'value=' ~ v.output_f) -}}
{{ draw.capacitor('Cfeedback' ~ side, parts['feedback'], x + 400, row, 'sum' ~ side, 'feedback' ~ side) -}}
{{ switch('xfeedback' ~ side, v.feedback, pins, x + 700, row, 'feedback' ~ side, 'out' ~ other, feedback, feedbackb) -}}
{% for copy in v.copies %}
{% set column = x + 1000 + 700 * loop.index0 %}
{{ draw.capacitor('Ccopy' ~ side ~ loop.index, parts['copy' ~ loop.index0], column, row, 'plate' ~ side ~ loop.index, 'drive' ~ side ~ loop.index) -}}
{{ switch('xsample' ~ side ~ loop.index, v.drive, pins, column + 300, row - 150, 'drive' ~ side ~ loop.index, 'vin' ~ side, sample, sampleb) -}}
{{ switch('xdump' ~ side ~ loop.index, v.drive, pins, column + 300, row, 'drive' ~ side ~ loop.index, 'vref', dump, dumpb) -}}
{{ switch('xclamp' ~ side ~ loop.index, v.inner, pins, column + 300, row + 150, 'plate' ~ side ~ loop.index, 'vsum', sample, sampleb) -}}
{{ switch('xcharge' ~ side ~ loop.index, v.inner, pins, column + 300, row + 300, 'plate' ~ side ~ loop.index, 'sum' ~ side, dump, dumpb) -}}
{% endfor %}
{% endfor %}
{% endmacro %}
{% macro code(name, x, y, text) -%}
C {devices/code_shown.sym} {{ x }} {{ y }} 0 0 {name={{ name }} only_toplevel=false value="{{ text | replace('\\', '\\\\') | replace('"', '\\\\"') | replace('{', '\\{') | replace('}', '\\}') }}"}
{% endmacro %}
