* Inverter drawn by draw_cell.py
* The kit deck compares w as the total width over all fingers and ignores ng.
.subckt inverter in out vdd vss
MN1 out in vss vss sg13_lv_nmos w=2u l=0.3u ng=2
MP1 out in vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1
.ends inverter
