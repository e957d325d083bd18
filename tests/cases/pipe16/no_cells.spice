* No cells: the stand-in block of the hand cases holds only kit devices
