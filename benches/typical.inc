* Typical best trim code, from the gain_2g4 search at tt
.param typical_code = 0
