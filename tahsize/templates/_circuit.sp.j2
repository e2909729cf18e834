{#- Kit, corner, block and wiring allowance, shared by every template. -#}
.lib {{ kit }} {{ section }}
.temp {{ temp }}
.param vdd={{ vdd }} cload={{ cload }}
.include {{ cell_file }}
{%- if wiring %}
* WIRING ALLOWANCE
* Each net's capacitance in the last extraction, from {{ wiring_source }}.
{%- for net, node, farads in wiring %}
Cwiring_{{ net }} {{ node }} 0 {{ '%.4g' % farads }}
{%- endfor %}
{%- endif %}
