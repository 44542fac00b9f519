* made-up cells of bench testmode, for the tests
* integ1, extracted by the project
* integ1
.subckt integ1 s1 s2 sc
.ends integ1
