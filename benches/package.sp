* estimated package and bond network of the IP's supply pins

* pins in the order vdd_dco, vss_dco, vss, vdd along the die edge. each pin is 1.5 mm of 25 um gold wire
* (1.5 nH, 0.1 Ohm) and 0.5 nH and 0.1 Ohm of package lead. vss_dco and vss land on one package ground, which
* reaches the board through its vias and balls. the board supplies are ideal at these frequencies.
.subckt package_network vdd_board vdd_dco_board vdd vss vdd_dco vss_dco pin_l=2n pin_r=0.2 ground_l=0.3n ground_r=0.05
lvdd_dco vdd_dco_board vdd_dco_wire {pin_l}
rvdd_dco vdd_dco_wire vdd_dco {pin_r}
lvss_dco package_ground vss_dco_wire {pin_l}
rvss_dco vss_dco_wire vss_dco {pin_r}
lvss package_ground vss_wire {pin_l}
rvss vss_wire vss {pin_r}
lvdd vdd_board vdd_wire {pin_l}
rvdd vdd_wire vdd {pin_r}

* every wire is written from the board to the die, so wires side by side couple with a positive sign.
* 0.4 for neighbours at a 100 um pitch, falling with distance
kneighbour1 lvdd_dco lvss_dco 0.4
kneighbour2 lvss_dco lvss 0.4
kneighbour3 lvss lvdd 0.4
ksecond1 lvdd_dco lvss 0.2
ksecond2 lvss_dco lvdd 0.2
kthird lvdd_dco lvdd 0.1

* shared package ground
lground 0 ground_wire {ground_l}
rground ground_wire package_ground {ground_r}
.ends package_network
