* made-up cells of bench model, for the tests
* integ1, extracted by the project
