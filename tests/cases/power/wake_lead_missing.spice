CROSH sleep wake bench without its lead
.param t_settle = 600n
.end
