{% include "divider.sp.j2" %}
.subckt loaded_divider top mid bot
X1 top mid bot divider
C1 mid bot {{ c_load }}
.ends loaded_divider
