.subckt divider top mid bot
{% for index in range(fingers) %}
R{{ index }} top mid {{ r_top * fingers }}
{% endfor %}
R_bottom mid bot {{ r_bottom }}
.ends divider
