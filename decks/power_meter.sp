* ebbwatt RC power meter, after Yacoub and Ku, Section II-A
* supply: the ideal source side, load: the cell pin, reading: V_Y
* With gm = (V_dd/T)(C_Y/r_x), V_Y(T) is the average power drawn over 0..T.
.subckt power_meter supply load reading gm=1
Rx    supply  load     1m
Gmtr  0       reading  supply load {gm}
Cy    reading 0        1p
Ry    reading 0        1e12
.ends power_meter
