* CODE READ-OUT
* Needs edges, the rising edge of cycle 0 of each conversion. Reads code in the middle of done and
* the level that vin_ext held at the sampling edge into codes.txt, and keeps the codes in codes.
.control
let conversions = length(edges)
* one edge is a scalar, which cannot be indexed
if conversions eq 1
  let edges = vector(2) * 0 + edges
end
let codes = vector(conversions) * 0
echo "# count $&conversions" > codes.txt
let index = 0
while index < conversions
  let sampled = edges[index] + 3 * 125n
  let loaded = edges[index] + 15.5 * 125n
  meas tran level find v(vin_ext) at=$&sampled
  meas tran supply find v(vdd) at=$&loaded
  let code = 0
  let weight = 512
  foreach bit code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
    meas tran bit_level find v($bit) at=$&loaded
    let code = code + weight * floor(bit_level / supply + 0.5)
    let weight = weight / 2
  end
  let codes[index] = code
  echo "$&level $&code" >> codes.txt
  let index = index + 1
end
.endc
