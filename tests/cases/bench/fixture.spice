* empty fixture of the refused deck
