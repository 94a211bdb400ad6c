resistor divider swept
V1 in 0 dc 1.8
R1 in mid 1k
R2 mid 0 2k
.dc V1 0 1.8 0.1
.meas dc vmid find v(mid) at=1.8
.meas dc vin_half when v(mid)=0.6
.end
