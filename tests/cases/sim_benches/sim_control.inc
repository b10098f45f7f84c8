.control
op
.endc
