# Band map decks without the corner's models

When the corner and ngspice runner of the command benches moved into bench/runner.py, dco_bands' own runner had added the `.include` lines of the corner's models and cells to every deck, and the shared runner does not. For a while every dco_bands and spur deck ran without them and failed at its first device, which the bench reported as a failed ngspice run rather than as figures. We put the two includes back into dco_bands' simulate, which spur also uses, and tests/test_runner.py checks that a deck with a missing include is refused as a failed run.
