.subckt slokara_pa INP INN OUTP OUTN EN IREF VCC GND
xpower EN ena enb VCC GND power_down
xbias IREF ibc ibd ena enb VCC GND bias_generator

xmatch INP INN base_p base_n vbd GND input_match
xdriver base_p base_n drive_p drive_n ibd vbd ena enb VCC GND driver
xinterstage drive_p drive_n sec1p sec1n sec2p sec2n sec3p sec3n sec4p sec4n VCC GND interstage
xarray in1p in1n in2p in2n in3p in3n in4p in4n o1p o1n o2p o2n o3p o3n o4p o4n ibc ena enb VCC
+ ge1p ge1n gb1p gb1n ge2p ge2n gb2p gb2n ge3p ge3n gb3p gb3n ge4p ge4n gb4p gb4n GND pa_array
xfeeds sec1p sec1n sec2p sec2n sec3p sec3n sec4p sec4n in1p in1n in2p in2n in3p in3n in4p in4n
+ o1p o1n o2p o2n o3p o3n o4p o4n pr1p pr1n pr2p pr2n pr3p pr3n pr4p pr4n array_feeds
xreturns ge1p ge1n gb1p gb1n ge2p ge2n gb2p gb2n ge3p ge3n gb3p gb3n ge4p ge4n gb4p gb4n GND array_returns
xcombiner pr1p pr1n pr2p pr2n pr3p pr3n pr4p pr4n OUTP OUTN VCC GND combiner
.ends slokara_pa
