# {{ banner }}
v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{% import 'ota_parts.j2' as draw %}
{{ draw.pins(ports, -400) -}}
T {input pair, tail and folded cascode branches} 0 -160 0 0 0.4 0.4 {}
{{ draw.mos('Mtail', parts.tail, 0, 0, 'tail', 'vbp', 'vdd', 'vdd') -}}
{{ draw.mos('Minp', parts.pair, 0, 150, 'foldn', 'inp', 'tail', 'tail') -}}
{{ draw.mos('Minn', parts.pair, 200, 150, 'foldp', 'inn', 'tail', 'tail') -}}
{{ draw.mos('Msourcep', parts.source, 400, 0, 'upp', 'vbp', 'vdd', 'vdd') -}}
{{ draw.mos('Msourcen', parts.source, 600, 0, 'upn', 'vbp', 'vdd', 'vdd') -}}
{{ draw.mos('Mpcascodep', parts.pcascode, 400, 150, 'outp', 'vcp', 'upp', 'vdd') -}}
{{ draw.mos('Mpcascoden', parts.pcascode, 600, 150, 'outn', 'vcp', 'upn', 'vdd') -}}
{{ draw.mos('Mncascodep', parts.ncascode, 400, 300, 'outp', 'vcn', 'foldp', 'vss') -}}
{{ draw.mos('Mncascoden', parts.ncascode, 600, 300, 'outn', 'vcn', 'foldn', 'vss') -}}
{{ draw.mos('Msinkp', parts.sink, 400, 450, 'foldp', 'cmfb', 'vss', 'vss') -}}
{{ draw.mos('Msinkn', parts.sink, 600, 450, 'foldn', 'cmfb', 'vss', 'vss') -}}
T {bias from ibias, cascode gates from replicas on triode devices} 0 560 0 0 0.4 0.4 {}
{{ draw.mos('Mbiasn', parts.bias_n, 0, 800, 'ibias', 'ibias', 'vss', 'vss') -}}
{{ draw.mos('Mmirrorpn', parts.bias_n, 200, 800, 'vbp', 'ibias', 'vss', 'vss') -}}
{{ draw.mos('Mbiasp', parts.bias_p, 200, 500, 'referencep', 'vbp', 'vdd', 'vdd') -}}
{{ draw.mos('Mbiascascodep', parts.cascode_p, 200, 650, 'vbp', 'vcp', 'referencep', 'vdd') -}}
{{ draw.mos('Mmirrorcn', parts.bias_p, 400, 650, 'vcn', 'vbp', 'vdd', 'vdd') -}}
{{ draw.mos('Mcascoden', parts.cascode_n, 400, 800, 'vcn', 'vcn', 'replican', 'vss') -}}
{{ draw.string('Mtrioden', parts.triode_n, 1500, 950, 'replican', 'vcn', 'vss', 'vss') -}}
{{ draw.string('Mtriodep', parts.triode_p, 1500, 650, 'replicap', 'vcp', 'vdd', 'vdd') -}}
{{ draw.mos('Mcascodep', parts.cascode_p, 900, 800, 'vcp', 'vcp', 'replicap', 'vdd') -}}
{{ draw.mos('Mmirrorcp', parts.bias_n, 900, 950, 'vcp', 'ibias', 'vss', 'vss') -}}
T {common-mode reference: a cascoded sink finger fed like one source finger} 1200 560 0 0 0.4 0.4 {}
{{ draw.mos('Mreferencep', parts.bias_p, 1200, 650, 'cmref', 'vbp', 'vdd', 'vdd') -}}
{{ draw.mos('Mreferencecascode', parts.cascode_n, 1200, 800, 'cmref', 'vcn', 'referencen', 'vss') -}}
{{ draw.mos('Mreferencen', parts.sink_reference, 1200, 950, 'referencen', 'cmref', 'vss', 'vss') -}}
T {switched-capacitor common-mode feedback on the sinks} 0 1140 0 0 0.4 0.4 {}
{{ draw.cmfb(parts.switch_n, parts.switch_p, parts.cmfb, parts.cmfb, 0, 1300, 'cmref') -}}
