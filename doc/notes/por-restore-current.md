# POR restore stage current

The sense node rests about a diode drop below the rail, so the PMOS of the restore stage was partly on and drew 170 nA at ff 27 C. A long PMOS in series limits that current. The same fault in the first detector, a PMOS diode below the sense node that left a 0.45 V low level and a following NMOS on at 0.7 uA, was fixed by moving the diode to the top as an NMOS.
