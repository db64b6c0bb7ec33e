* op at tt
IBIAS ibias 0 10u
.end
