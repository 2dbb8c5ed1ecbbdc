* Typical best trim code
.param typical_code = 5
