* Typical best trim code
.param typical_code = five
