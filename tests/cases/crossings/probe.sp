* included through $ROOT
.param probe_level=1
