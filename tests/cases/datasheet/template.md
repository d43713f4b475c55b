# Test sheet

Run {{run}}.

rising {{figure:rising:min}}, {{figure:rising:typ}}, {{figure:rising:max}}, ss_cold {{figure:rising:ss_cold}}
falling {{figure:falling:min}}, {{figure:falling:typ}}, {{figure:falling:max}}
spread {{figure:spread:min}}, {{figure:spread:typ}}, {{figure:spread:max}}

{{table:key_parameters}}

{{pending}}
