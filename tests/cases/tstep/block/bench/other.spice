* other: the toy figure's second method, no transient
.control
ac dec 10 1 1meg
.endc
.end
