top deck for the deck runner's tests
.include part.inc
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/tests/cases/decks/logic.vvp"]
.end
