# Model: the bench took the transistor loop bench for the loop equations

Cause: the loop equations (model/loop.py) and the transistor loop bench (benches/loop.py) are both a module named loop. The model's fitting modules put the benches folder on the search path first, and the model bench failed with "module 'loop' has no attribute 'Loop'" after 15 minutes of ring decks.

Fix: the model's modules append their folders to the search path instead of putting them first, the model bench imports the loop equations before anything else and checks the file that it got before it runs a deck, and the tests load the bench by its path.

Run: model bench at tt by hand.
