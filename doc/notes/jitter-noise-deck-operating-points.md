# Jitter budget: operating points of the noise decks

Two noise decks of the jitter budget found no operating point. At slow, the deck that held the tap buffer, the
converter and both detector input stages at their switching points together did not converge. The pump's noise deck
did not converge with the transistor replica sinking its reference.

Each static stage of the edge path now has a deck of its own, and each converges at every corner. The pump's deck
takes its reference from an ideal 20 uA source, as the pump's own bench does, so the replica's noise on iref is left
out of the pump's share. The budget's guide lists this among the limits of the estimate.

At slow, the 20 ring noise decks still fall back to gmin and source stepping from their saved node voltages and
take 43 to 67 CPU-seconds each, against 1.4 to 12 s at tt and fast (row budget_model_cpu in the open items).
