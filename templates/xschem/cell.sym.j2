v {xschem version=3.4.5 file_version=1.2
* {{ banner }}
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 {{ top }} 100 {{ top }} {}
L 4 -100 {{ bottom }} 100 {{ bottom }} {}
L 4 -100 {{ top }} -100 {{ bottom }} {}
L 4 100 {{ top }} 100 {{ bottom }} {}
T {@symname} -60 {{ bottom + 5 }} 0 0 0.3 0.3 {}
T {@name} -60 {{ top - 25 }} 0 0 0.3 0.3 {}
{% for pin in pins %}
{% if pin.side == 'left' %}
L 7 -120 {{ pin.y }} -100 {{ pin.y }} {}
B 5 -122.5 {{ pin.y - 2.5 }} -117.5 {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.direction }}}
T {{ '{' ~ pin.name ~ '}' }} -95 {{ pin.y - 6 }} 0 0 0.2 0.2 {}
{% else %}
L 7 100 {{ pin.y }} 120 {{ pin.y }} {}
B 5 117.5 {{ pin.y - 2.5 }} 122.5 {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.direction }}}
T {{ '{' ~ pin.name ~ '}' }} 95 {{ pin.y - 6 }} 0 1 0.2 0.2 {}
{% endif %}
{% endfor %}
