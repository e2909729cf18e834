* Offset and supply current at IN = 0.2, 0.9, 1.6 and 1.65 V in {{ seeds | length }} mismatch samples with fixed seeds, in one run
{% include "_circuit.sp.j2" %}
VDD vdd 0 {vdd}
VIN in 0 0.2
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp {{ cell }}
CL out 0 {cload}
.control
set num_threads=1
foreach seed {{ seeds | join(' ') }}
* NEW DRAW
* reset parses the deck again, and with it every AGAUSS of the kit's mismatch section.
* Each level is an operating point of its own, since the plots of one op do not reach the next.
  setseed $seed
  reset
{%- for level, label in levels %}
  alter vin dc={{ level }}
  op
  let supply = -1e6*i(vdd)
  let offset = 1000*(v(out)-v(in))
  echo "iq_{{ label }}_ua_seed_$seed = $&supply"
  {%- if label != "1v65" %}
  echo "vos_{{ label }}_mv_seed_$seed = $&offset"
  {%- endif %}
{%- endfor %}
end
.endc
.end
