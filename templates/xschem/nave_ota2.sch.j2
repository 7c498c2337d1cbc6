# {{ banner }}
v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{% import 'ota_parts.j2' as draw %}
{{ draw.pins(ports, -400) -}}
T {first stage with a cross-coupled load, Miller-compensated second stage} 0 -160 0 0 0.4 0.4 {}
{{ draw.mos('Mtail', parts.tail, 0, 0, 'tail', 'vbp', 'vdd', 'vdd') -}}
{{ draw.mos('Minp', parts.pair, 0, 150, 'firstp', 'inp', 'tail', 'tail') -}}
{{ draw.mos('Minn', parts.pair, 200, 150, 'firstn', 'inn', 'tail', 'tail') -}}
{{ draw.mos('Mloaddiodep', parts.load_diode, 0, 300, 'firstp', 'firstp', 'vss', 'vss') -}}
{{ draw.mos('Mloadcrossp', parts.load_cross, 200, 300, 'firstp', 'firstn', 'vss', 'vss') -}}
{{ draw.mos('Mloadcrossn', parts.load_cross, 400, 300, 'firstn', 'firstp', 'vss', 'vss') -}}
{{ draw.mos('Mloaddioden', parts.load_diode, 600, 300, 'firstn', 'firstn', 'vss', 'vss') -}}
{{ draw.mos('Msourcep', parts.source, 800, 0, 'outp', 'cmfb', 'vdd', 'vdd') -}}
{{ draw.mos('Msourcen', parts.source, 1000, 0, 'outn', 'cmfb', 'vdd', 'vdd') -}}
{{ draw.mos('Mdriverp', parts.driver, 800, 300, 'outp', 'firstp', 'vss', 'vss') -}}
{{ draw.mos('Mdrivern', parts.driver, 1000, 300, 'outn', 'firstn', 'vss', 'vss') -}}
{{ draw.resistor('Rnullp', parts.nulling, 1200, 150, 'firstp', 'zerop', 'vss') -}}
{{ draw.resistor('Rnulln', parts.nulling, 1300, 150, 'firstn', 'zeron', 'vss') -}}
{{ draw.capacitor('Cmillerp', parts.miller, 1200, 300, 'zerop', 'outp') -}}
{{ draw.capacitor('Cmillern', parts.miller, 1300, 300, 'zeron', 'outn') -}}
T {bias from ibias} 0 490 0 0 0.4 0.4 {}
{{ draw.mos('Mbiasn', parts.bias_n, 0, 800, 'ibias', 'ibias', 'vss', 'vss') -}}
{{ draw.mos('Mmirrorpn', parts.bias_n, 200, 800, 'vbp', 'ibias', 'vss', 'vss') -}}
{{ draw.mos('Mbiasp', parts.bias_p, 200, 650, 'vbp', 'vbp', 'vdd', 'vdd') -}}
T {common-mode reference: a scaled output leg on both first-stage nodes} 600 560 0 0 0.4 0.4 {}
{{ draw.mos('Mreplicasource', parts.replica_source, 600, 650, 'cmref', 'cmref', 'vdd', 'vdd') -}}
{{ draw.mos('Mreplicadriverp', parts.replica_driver, 600, 800, 'cmref', 'firstp', 'vss', 'vss') -}}
{{ draw.mos('Mreplicadrivern', parts.replica_driver, 800, 800, 'cmref', 'firstn', 'vss', 'vss') -}}
T {switched-capacitor common-mode feedback on the output sources} 0 1140 0 0 0.4 0.4 {}
{{ draw.cmfb(parts.switch_n, parts.switch_p, parts.cmfb, parts.cmfb, 0, 1300, 'cmref') -}}
