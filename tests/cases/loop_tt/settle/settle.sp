loop settling, cut down to the lines that the plot reader looks at
.param trim = 8
.param release = 1n
.param tstop = 14n
.end
