.param typical_code = 0    ; best code of the gain_2g4 search at tt
