* {{ device.name }} mismatch pairs at corner {{ corner.name }}, seed {{ seed }}
.options seed={{ seed }}
{{ header }}
.temp {{ corner.temp }}
{% for group in groups %}

* {{ group.name | upper }} PAIRS, W {{ group.w }} L {{ group.l }}
{% for index in range(group.pairs) %}
{% for side in ("a", "b") %}
I{{ group.name }}{{ side }}{{ index }} {{ "0 %s%s%d" % (group.name, side, index) if device.sign > 0 else "%s%s%d 0" % (group.name, side, index) }} {{ "%.6e" % group.current }}
X{{ group.name }}{{ side }}{{ index }} {{ group.name }}{{ side }}{{ index }} {{ group.name }}{{ side }}{{ index }} 0 0 sky130_fd_pr__{{ device.name }} w={{ group.w }} l={{ group.l }}
{% endfor %}
{% endfor %}
{% endfor %}

.control
set numdgt=12
op
{% for group in groups %}
{% for index in range(group.pairs) %}
let {{ group.name }}_{{ index }} = {{ device.sign }}*(v({{ group.name }}a{{ index }}) - v({{ group.name }}b{{ index }}))
print {{ group.name }}_{{ index }}
{% endfor %}
{% endfor %}
.endc
.end
