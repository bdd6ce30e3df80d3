* band by lo frequency alone, because the ring's bias tracks the lo
.param band = {flo < 505e6 ? 0 : flo < 565e6 ? 1 : flo < 690e6 ? 2 : 3}
