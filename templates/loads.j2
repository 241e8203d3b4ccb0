{#- outputs held 0.5 V under vdda, and the cell with every port -#}
{%- macro loads(branches) -%}
{%- for k in range(branches) %}
Vo{{ k }} ib{{ k }} 0 {vdd-0.5}
{%- endfor %}
Vt itail 0 {vdd-0.5}
Xdut vdda 0 en {% for k in range(branches) %}ib{{ k }} {% endfor %}itail bias
{%- endmacro %}
