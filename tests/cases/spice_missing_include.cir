* include of a file that does not exist
.include /nonexistent/nosuch_models.spice
Vs in 0 1
R1 in 0 1k
.end
