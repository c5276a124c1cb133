Trim DAC transfer
* run: signoff sim signoff/channel.toml trim --corner tt

* supply and bias generator; the outputs the trim chain does not use are
* returned to ground
vdd vdd 0 {vdd}
vpp pp_en 0 {vdd}
xbias vdd 0 pp_en spare_pa ib spare_slow spare_fast spare_disc spare_dac spare_zc bias_gen
vspare_pa spare_pa 0 0
vspare_slow spare_slow 0 0
vspare_fast spare_fast 0 0
vspare_disc spare_disc 0 0
vspare_dac spare_dac 0 0
vspare_zc spare_zc 0 0

* trim code
vt7 trim7 0 0
vt6 trim6 0 0
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* trim chain, buffer as a follower
xstring vdd 0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 tap trim_string
xbuffer vdd 0 tap follow follow ib trim_buffer
xfilter follow ref 0 trim_filter

* preamplifier input gate
cgate ref 0 3p

* Go straight to gmin stepping, in coarse steps. Plain Newton stalls on almost
* every code change (the switch tree sits at zero VDS inside the follower loop)
* and only adds time.
.option noopiter gminfactor=100

.control
set num_threads=1
save ref vdd

* read the supply, the code levels follow it
op
let sample = v(vdd)
setplot const
let supply = op.sample

let code = 0
while code < 256
  let bit = 0
  while bit < 8
    let level = (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))) * supply
    alter vt$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let sample = v(ref)
  setplot const
  let level = op.sample
  echo "$&code $&level" >> trim.txt
  if code - 32 * floor(code / 32) = 0
    echo "code $&code ref $&level"
  end
  let code = code + 1
end
.endc
.end
