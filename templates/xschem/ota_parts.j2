{# ===================================================================== #}
{#  ota_parts.j2  xschem instances with labelled pins for amplifier cells  #}
{# ===================================================================== #}
{% macro label(name, x, y, flip, net) -%}
C {devices/lab_pin.sym} {{ x }} {{ y }} 0 {{ flip }} {name={{ name }} sig_type=std_logic lab={{ net }}}
{% endmacro %}
{% macro mos(name, part, x, y, d, g, s, b) -%}
C {{ '{' ~ part.symbol ~ '}' }} {{ x }} {{ y }} 0 0 {name={{ name }} {{ part.properties }}}
{% if part.role == 'n' %}
{{ label('l' ~ name ~ 'd', x + 20, y - 30, 1, d) -}}
{{ label('l' ~ name ~ 's', x + 20, y + 30, 1, s) -}}
{% else %}
{{ label('l' ~ name ~ 's', x + 20, y - 30, 1, s) -}}
{{ label('l' ~ name ~ 'd', x + 20, y + 30, 1, d) -}}
{% endif %}
{{ label('l' ~ name ~ 'g', x - 20, y, 0, g) -}}
{{ label('l' ~ name ~ 'b', x + 20, y, 1, b) -}}
{% endmacro %}
{% macro string(name, part, x, y, d, g, s, b) -%}
{% for k in range(part.series) %}
{{ mos(name ~ (k + 1), part, x + 120 * k, y, d if loop.first else name|lower ~ '_' ~ k, g,
       s if loop.last else name|lower ~ '_' ~ (k + 1), b) -}}
{% endfor %}
{% endmacro %}
{% macro tgate(name, n, p, x, y, a, z, clk, clkb) -%}
{{ mos(name ~ 'n', n, x, y, a, clk, z, 'vss') -}}
{{ mos(name ~ 'p', p, x + 120, y, a, clkb, z, 'vdd') -}}
{% endmacro %}
{% macro capacitor(name, part, x, y, top, bottom) -%}
C {{ '{' ~ part.symbol ~ '}' }} {{ x }} {{ y }} 0 0 {name={{ name }} {{ part.properties }}}
{{ label('l' ~ name ~ 't', x, y - 30, 0, top) -}}
{{ label('l' ~ name ~ 'b', x, y + 30, 0, bottom) -}}
{% endmacro %}
{% macro resistor(name, part, x, y, plus, minus, body) -%}
C {{ '{' ~ part.symbol ~ '}' }} {{ x }} {{ y }} 0 0 {name={{ name }} {{ part.properties }}}
{{ label('l' ~ name ~ 'p', x, y - 30, 0, plus) -}}
{{ label('l' ~ name ~ 'm', x, y + 30, 0, minus) -}}
{% if part.body_pin %}
{{ label('l' ~ name ~ 'b', x + part.body_pin[0], y + part.body_pin[1], 0, body) -}}
{% endif %}
{% endmacro %}
{% macro pins(ports, x) -%}
{% for port in ports %}
C {devices/{{ port.kind }}.sym} {{ x }} {{ loop.index0 * 20 }} 0 0 {name=p{{ loop.index }} lab={{ port.name }}}
{% endfor %}
{% endmacro %}
{% macro cmfb(n, p, sense, hold, x, y, reference) -%}
{# continuous sense capacitors, and the switched ones refreshed in phi1 and laid across them in phi2 #}
{{ capacitor('Csensep', sense, x, y, 'cmfb', 'outp') -}}
{{ capacitor('Csensen', sense, x + 100, y, 'cmfb', 'outn') -}}
{{ capacitor('Choldp', hold, x + 200, y, 'holdtopp', 'holdbotp') -}}
{{ capacitor('Choldn', hold, x + 300, y, 'holdtopn', 'holdbotn') -}}
{{ tgate('Mrefbotp', n, p, x, y + 150, 'holdbotp', 'vcm', 'phi1', 'phi1b') -}}
{{ tgate('Mreftopp', n, p, x + 300, y + 150, 'holdtopp', reference, 'phi1', 'phi1b') -}}
{{ tgate('Mrefbotn', n, p, x + 600, y + 150, 'holdbotn', 'vcm', 'phi1', 'phi1b') -}}
{{ tgate('Mreftopn', n, p, x + 900, y + 150, 'holdtopn', reference, 'phi1', 'phi1b') -}}
{{ tgate('Msetbotp', n, p, x, y + 300, 'holdbotp', 'outp', 'phi2', 'phi2b') -}}
{{ tgate('Msettopp', n, p, x + 300, y + 300, 'holdtopp', 'cmfb', 'phi2', 'phi2b') -}}
{{ tgate('Msetbotn', n, p, x + 600, y + 300, 'holdbotn', 'outn', 'phi2', 'phi2b') -}}
{{ tgate('Msettopn', n, p, x + 900, y + 300, 'holdtopn', 'cmfb', 'phi2', 'phi2b') -}}
{% endmacro %}
