"""Library views generated from the layout: LEF (fustr.views.lef), the
LEF-vs-layout check (fustr.views.lefcheck) and the interim P&R Liberty
(fustr.views.interim_lib)."""
