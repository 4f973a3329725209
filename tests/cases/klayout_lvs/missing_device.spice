* Inverter drawn by draw_cell.py, with the PMOS left out
.subckt inverter in out vdd vss
MN1 out in vss vss sg13_lv_nmos w=2u l=0.3u ng=2
.ends inverter
