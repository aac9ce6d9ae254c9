* ---------------------------------------------------------------------------
*  cell_empty.lib          an empty model section for decks of ideal parts
* ---------------------------------------------------------------------------
.lib tt
.endl tt
