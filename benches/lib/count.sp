* Row inputs for a count set by the parameter nact (rows 0 .. nact-1 active)
VA0 ain0 0 {nact > 0 ? 0 : vdd}
VA1 ain1 0 {nact > 1 ? 0 : vdd}
VA2 ain2 0 {nact > 2 ? 0 : vdd}
VA3 ain3 0 {nact > 3 ? 0 : vdd}
VA4 ain4 0 {nact > 4 ? 0 : vdd}
VA5 ain5 0 {nact > 5 ? 0 : vdd}
VA6 ain6 0 {nact > 6 ? 0 : vdd}
VA7 ain7 0 {nact > 7 ? 0 : vdd}
VA8 ain8 0 {nact > 8 ? 0 : vdd}
VA9 ain9 0 {nact > 9 ? 0 : vdd}
VA10 ain10 0 {nact > 10 ? 0 : vdd}
VA11 ain11 0 {nact > 11 ? 0 : vdd}
VA12 ain12 0 {nact > 12 ? 0 : vdd}
VA13 ain13 0 {nact > 13 ? 0 : vdd}
VA14 ain14 0 {nact > 14 ? 0 : vdd}
VA15 ain15 0 {nact > 15 ? 0 : vdd}
