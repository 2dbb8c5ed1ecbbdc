.param typical_code = five    ; best code of the search at tt
