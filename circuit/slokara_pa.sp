.subckt slokara_pa INP INN OUTP OUTN EN IREF VCC GND
xpower EN ena enb VCC GND power_down
xbias IREF ibc ibd ena enb VCC GND bias_generator

xmatch INP INN base_p base_n vbd GND input_match
xdriver base_p base_n drive_p drive_n ibd vbd ena enb VCC GND driver
xinterstage drive_p drive_n in1p in1n in2p in2n in3p in3n in4p in4n VCC GND interstage
xarray in1p in1n in2p in2n in3p in3n in4p in4n o1p o1n o2p o2n o3p o3n o4p o4n ibc ena enb VCC GND pa_array
xcombiner o1p o1n o2p o2n o3p o3n o4p o4n OUTP OUTN VCC GND combiner
.ends slokara_pa
