* $group, victim driven by $driver, aggressors by $aggressor
${instances}
${elements}
${sinks}
