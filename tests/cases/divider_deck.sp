* divider: a deck small enough for the shared-run tests; {folder} is the run's folder
.include {folder}/part.spice
v1 a 0 1
r1 a b 1k
.control
op
wrdata out.txt v(b)
echo rouvel run complete
.endc
.end
