* shipped trim code
* The trim procedure picks this code at the typical corner, and every corner runs with it,
* as a part trimmed once at test would.
.param trim1_bit=0 trim0_bit=0
btrim1 trim1_src 0 v={trim1_bit*v(vout)}
rtrim1 trim1_src trim1 1k
btrim0 trim0_src 0 v={trim0_bit*v(vout)}
rtrim0 trim0_src trim0 1k
