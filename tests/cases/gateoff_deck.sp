a deck for tests/test_gateoff.py (own test input): title, relative and absolute includes, .end
* a deck body starts here
.include board.inc
.include /abs/path.inc
.param xin=0.25
.end
* after .end: not part of the deck
