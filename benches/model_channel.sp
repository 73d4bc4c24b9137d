* Model bench: the channel on transistors at each photoelectron count
* The model bench puts the corner's header, the cell netlists and the counts ahead of this deck.

.include channel.inc
.include model_counts.inc
