* npn13G2 fT against collector current at VCE = 1 V

.lib "{models}/cornerHBT.lib" hbt_typ
.temp 27

vce collector 0 1.0
vbe base 0 dc 0.85 ac 1
xq collector base 0 0 npn13G2 Nx={nx}

* fT from |h21| at 10 GHz, where h21 falls at 20 dB per decade
.control
set num_threads=1
foreach vbe_volts 0.80 0.82 0.84 0.85 0.86 0.87 0.88 0.89 0.90 0.91 0.92 0.93 0.94 0.96
  alter vbe dc = $vbe_volts
  op
  let collector_current = -i(vce)
  echo "point $vbe_volts $&collector_current"
  ac lin 1 10e9 10e9
  let transit_frequency = 10e9 * mag(i(vce) / i(vbe))
  echo "transit $&transit_frequency"
end
.endc
.end
