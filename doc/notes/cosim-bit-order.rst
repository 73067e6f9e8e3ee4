Phase vector reversed in the cosimulation
=========================================

ivlng maps the first node of a d_cosim vector to its most significant bit. Listing a_in
first put b_nl on the a_in node. The deck lists the nodes from ph[13] (b_nl) down to ph[0]
(a_in).
