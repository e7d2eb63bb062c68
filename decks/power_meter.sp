* ebbwatt RC power meter, after Yacoub and Ku, Section II-A
* supply: the ideal source side, load: the cell pin, reading: V_Y
* With gm = (V_dd/T)(C_Y/r_x), V_Y(T) is the average power drawn over 0..T.
* Vsense reads the same current exactly for the DC tables of the stage model.
.subckt power_meter supply load reading gm=1
Vsense supply sense  0
Rx    sense   load     1m
Gmtr  0       reading  sense load {gm}
Cy    reading 0        1p
Ry    reading 0        1e12
.ends power_meter
