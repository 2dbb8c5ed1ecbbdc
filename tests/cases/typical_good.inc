.param typical_code = 5    ; best code of the search at tt
