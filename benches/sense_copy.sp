* Sense string copy
* IB is read as 2 v(sb) over the resistance of this copy of the sense
* string, because no probe reaches a device inside a drawn cell.
Icopy 0 copy dc 10u
XRC1 copy c1 0 rsil w=1u l=380u
XRC2 c1 c2 0 rsil w=1u l=380u
XRC3 c2 c3 0 rsil w=1u l=380u
XRC4 c3 c4 0 rsil w=1u l=380u
XRC5 c4 c5 0 rsil w=1u l=380u
XRC6 c5 c6 0 rsil w=1u l=380u
XRC7 c6 0 0 rsil w=1u l=380u
