* a model library that isn't there
.lib "/nonexistent/models.lib" tt
R1 a 0 1k
V1 a 0 1
.control
op
.endc
.end
