* band by lo frequency alone; the tracking loop trims what a band leaves at each corner
.param band = {flo < 505e6 ? 0 : flo < 565e6 ? 1 : flo < 690e6 ? 2 : 3}
