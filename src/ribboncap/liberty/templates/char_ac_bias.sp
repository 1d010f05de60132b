* bias ${k}: ${bias} V
VIN${k} pin${k} 0 DC ${bias} AC 1
${held_sources}
X${k} ${instance} ${cell}
${nodeset}
Hs${k} ipin${k} 0 VIN${k} 1
.save v(ipin${k})
.meas ac i_imag_${k} find vi(ipin${k}) at=${freq}
